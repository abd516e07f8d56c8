* Head split over an include, with a continued port list
.include "split_body.spice"
