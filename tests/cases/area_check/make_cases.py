# Area test layouts with figures known by hand, on the layers of each kit
#
# The head of every case is 40 x 30 um, all in um2:
#   outer tap ring, 0.5 um wide on the cell edge     1200 - 39 x 29     = 69
#   N-well ring 10 x 8 um, 1 um band, a tap inside   80 - 8 x 6         = 32
#   array of 9 MIM units of 2 um at a 3 um pitch     8 x 8              = 64
#   one MIM plate 5 x 4 um                                              = 20
#   devices, from the well ring to a poly at 33, 25  28 x 20            = 560

import os
import sys

import klayout.db as db

KITS = {
    "sky130": {"p_tap": [(65, 44), (94, 20)], "n_tap": [(65, 44), (93, 44)],
               "well": (64, 20), "mim": (89, 44), "poly": (66, 20)},
    "sg13g2": {"p_tap": [(1, 0), (14, 0)], "n_tap": [(1, 0)],
               "well": (31, 0), "mim": (36, 0), "poly": (5, 0)},
}

NANOMETRE = 1000


def box(x1, y1, x2, y2):
    return db.Box(int(x1 * NANOMETRE), int(y1 * NANOMETRE), int(x2 * NANOMETRE), int(y2 * NANOMETRE))


def frame(x1, y1, x2, y2, band):
    outline = db.Region(box(x1, y1, x2, y2))
    return outline - db.Region(box(x1 + band, y1 + band, x2 - band, y2 - band))


class Case:
    def __init__(self, kit):
        self.kit = KITS[kit]
        self.layout = db.Layout()
        self.layout.dbu = 1.0 / NANOMETRE
        self.cell = self.layout.create_cell("sampling_head")

    def paint(self, layers, shapes):
        for number, datatype in layers:
            self.cell.shapes(self.layout.layer(number, datatype)).insert(shapes)

    def outer_ring(self, gap=False):
        ring = frame(0, 0, 40, 30, 0.5)
        if gap:
            ring -= db.Region(box(19, 0, 21, 0.5))
        self.paint(self.kit["p_tap"], ring)

    def small_ring(self):
        self.paint(self.kit["p_tap"], frame(30, 16, 36, 19, 0.5))

    def well_ring(self):
        self.paint([self.kit["well"]], frame(5, 5, 15, 13, 1))
        self.paint(self.kit["n_tap"], frame(5.25, 5.25, 14.75, 12.75, 0.5))

    def array(self, units=9):
        for index in range(units):
            column, row = index % 3, index // 3
            self.paint([self.kit["mim"]], db.Region(box(20 + 3 * column, 5 + 3 * row, 22 + 3 * column, 7 + 3 * row)))

    def plate(self):
        self.paint([self.kit["mim"]], db.Region(box(20, 16, 25, 20)))

    def poly(self):
        self.paint([self.kit["poly"]], db.Region(box(7, 7, 8, 11)))
        self.paint([self.kit["poly"]], db.Region(box(30, 20, 33, 25)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.gds2_libname = "make_cases.py"
        self.layout.write(path, options)


def head(case):
    case.outer_ring()
    case.well_ring()
    case.array()
    case.plate()
    case.poly()


def small_ring_first(case):
    case.small_ring()
    head(case)


def small_ring_last(case):
    head(case)
    case.small_ring()


def eight_units(case):
    case.outer_ring()
    case.well_ring()
    case.array(8)
    case.plate()
    case.poly()


def no_mim(case):
    case.outer_ring()
    case.well_ring()
    case.poly()


def no_devices(case):
    case.outer_ring()
    case.array()
    case.plate()


def open_ring(case):
    case.outer_ring(gap=True)
    case.array()
    case.plate()
    case.poly()


# the small ring alone is closed, and it holds neither the devices nor the MIM
def small_ring_only(case):
    case.outer_ring(gap=True)
    case.small_ring()
    case.array()
    case.plate()
    case.poly()


CASES = [head, small_ring_first, small_ring_last, eight_units, no_mim, no_devices, open_ring, small_ring_only]


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for kit in KITS:
        for make in CASES:
            case = Case(kit)
            make(case)
            case.write(os.path.join(folder, "%s_%s.gds" % (kit, make.__name__)))

    # sky130 taps and sg13g2 MIM and poly: read with the sg13g2 table, the rings are missing
    case = Case("sg13g2")
    case.paint(KITS["sky130"]["p_tap"], frame(0, 0, 40, 30, 0.5))
    case.array()
    case.poly()
    case.write(os.path.join(folder, "mixed.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
