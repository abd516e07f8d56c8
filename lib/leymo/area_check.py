# Layout areas of the sampling head, read from its GDS by the Python that has klayout.db

import argparse
import os
import sys
from collections import Counter

import klayout.db as db

# the guard-ring check reads layouts the same way
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from guard_ring import CannotRun, load  # noqa: E402

# Kit layer tables
#
# sg13g2 draws taps on Activ with the devices. A p-tap is Activ under pSD outside
# NWell and an n-tap is Activ in NWell without pSD, as in the guard-ring check.

KITS = {
    "sky130": {
        "mim": [(89, 44)],
        "tap": {"layers": [(65, 44)]},
        "well": [(64, 20)],
        "devices": [(65, 20), (66, 20), (64, 20)],
    },
    "sg13g2": {
        "mim": [(36, 0)],
        "tap": {"active": [(1, 0)], "p_implant": [(14, 0)]},
        "well": [(31, 0)],
        "devices": [(5, 0), (31, 0)],
    },
}

# The dummy ring alone holds eight units around a single active one.
LEAST_ARRAY_UNITS = 9


def region(layout, cell, layers):
    merged = db.Region()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            merged += db.Region(cell.begin_shapes_rec(index))
    return merged.merged()


def names(layers):
    return ", ".join("%d/%d" % layer for layer in layers)


def um2(layout, box):
    return box.width() * box.height() * layout.dbu * layout.dbu


def hole_box(polygon, index):
    return db.Polygon(list(polygon.each_point_hole(index))).bbox()


def largest_hole(polygon):
    return max((hole_box(polygon, index) for index in range(polygon.holes())), key=lambda box: box.area())


def say(*fields):
    print("area_check: " + " ".join(str(field) for field in fields))


class Missing(CannotRun):
    def __init__(self, part, what):
        CannotRun.__init__(self, "%s: %s" % (part, what))


# MIM array and plates
#
# A head without a MIM plate beside the array (C3 as a MOS capacitor) has plates of 0 um2.

def capacitors(layout, cell, kit, cell_name):
    shapes = list(region(layout, cell, kit["mim"]).each())
    if not shapes:
        raise Missing("array", "no MIM shapes on %s in %s" % (names(kit["mim"]), cell_name))
    sizes = Counter((shape.bbox().width(), shape.bbox().height()) for shape in shapes)
    unit, count = sizes.most_common(1)[0]
    if count < LEAST_ARRAY_UNITS:
        raise Missing("array", "no %d MIM units of one size in %s, at most %d" % (LEAST_ARRAY_UNITS, cell_name, count))

    array = db.Box()
    plates = []
    for shape in shapes:
        box = shape.bbox()
        if (box.width(), box.height()) == unit:
            array += box
        else:
            plates.append(box)
    say("part", "array", "%.3f" % um2(layout, array),
        "MIM bbox of %d units of %.2f x %.2f um" % (count, unit[0] * layout.dbu, unit[1] * layout.dbu))
    if plates:
        say("part", "plates", "%.3f" % sum(um2(layout, box) for box in plates),
            "MIM bbox of %d plate%s" % (len(plates), "" if len(plates) == 1 else "s"))
    else:
        say("part", "plates", "0.000", "no MIM plate besides the array")


# Rings
#
# The outer ring counts from the cell edge to the inner edge of its tap, so the implant
# beyond the tap is in it. An inner ring counts as the bbox of the well ring around it
# less the well's opening, or its own tap band when no well ring holds it.

def taps(layout, cell, kit):
    tap = kit["tap"]
    if "layers" in tap:
        return region(layout, cell, tap["layers"])
    active = region(layout, cell, tap["active"])
    p_implant = region(layout, cell, tap["p_implant"])
    well = region(layout, cell, kit["well"])
    return ((active & p_implant) - well) + ((active & well) - p_implant)


def tap_layers(kit):
    tap = kit["tap"]
    if "layers" in tap:
        return names(tap["layers"])
    return "%s under %s or in %s" % (names(tap["active"]), names(tap["p_implant"]), names(kit["well"]))


def rings(layout, cell, kit, whole, cell_name):
    loops = [polygon for polygon in taps(layout, cell, kit).merged().each() if polygon.holes() > 0]
    if not loops:
        raise Missing("rings", "no closed tap ring on %s in %s" % (tap_layers(kit), cell_name))
    loops.sort(key=lambda polygon: polygon.bbox().area(), reverse=True)
    outer = loops[0]
    held = region(layout, cell, kit["devices"] + kit["mim"]).bbox()
    if not held.inside(largest_hole(outer)):
        raise Missing("rings", "no tap ring on %s around the devices and the MIM in %s" % (tap_layers(kit), cell_name))
    outer_area = um2(layout, whole) - um2(layout, largest_hole(outer))
    wells = [polygon for polygon in region(layout, cell, kit["well"]).each() if polygon.holes() > 0]
    inner_area = 0.0
    for loop in loops[1:]:
        frame = loop
        for well in wells:
            if loop.bbox().inside(well.bbox()):
                frame = well
                break
        inner_area += um2(layout, frame.bbox()) - um2(layout, largest_hole(frame))
    inner = len(loops) - 1
    say("part", "rings", "%.3f" % (outer_area + inner_area), "outer tap ring %.3f um2 and %d inner ring%s %.3f um2"
        % (outer_area, inner, "" if inner == 1 else "s", inner_area))
    return outer.bbox()


def devices(layout, cell, kit, cell_name):
    shapes = region(layout, cell, kit["devices"])
    if shapes.is_empty():
        raise Missing("devices", "no device shapes on %s in %s" % (names(kit["devices"]), cell_name))
    say("part", "devices", "%.3f" % um2(layout, shapes.bbox()), "bbox of the device rows")


def measure(kit_name, path, cell_name):
    if kit_name not in KITS:
        raise CannotRun("no layer table for kit %s" % kit_name)
    kit = KITS[kit_name]
    layout, cell = load(path, cell_name)
    whole = cell.bbox()
    if whole.empty():
        raise CannotRun("cell %s is empty" % cell_name)
    say("cell", "%.3f" % (whole.width() * layout.dbu), "%.3f" % (whole.height() * layout.dbu))
    capacitors(layout, cell, kit, cell_name)
    devices(layout, cell, kit, cell_name)
    outline = rings(layout, cell, kit, whole, cell_name)
    say("ring", "%.3f" % (outline.width() * layout.dbu), "%.3f" % (outline.height() * layout.dbu))


def main():
    parser = argparse.ArgumentParser(description="Layout areas of the sampling head")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", default="sampling_head")
    arguments = parser.parse_args()
    try:
        measure(arguments.kit, arguments.gds, arguments.cell)
    except CannotRun as error:
        sys.stdout.flush()
        print("area_check: cannot run: %s" % error, file=sys.stderr)
        return 2
    except Exception as error:
        sys.stdout.flush()
        print("area_check: cannot run: %s: %s" % (type(error).__name__, error), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
