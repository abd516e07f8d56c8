# Guard-ring test layouts on sky130 layers, and altered copies of the generated head

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# The generated heads of each kit: the P+ tap, its contact stack and a label layer
HEAD_LAYERS = {
    "sky130": {"tap": (65, 44), "psdm": (94, 20), "nwell": (64, 20),
               "cut": [(65, 44), (66, 44), (67, 20)], "met1": (68, 20), "label": (68, 5)},
    "sg13g2": {"tap": (1, 0), "psdm": (14, 0), "nwell": (31, 0),
               "cut": [(1, 0), (6, 0), (8, 0)], "met1": (8, 0), "label": (8, 25)},
}

CONTACT = 0.17
IMPLANT = 0.125
WELL = 0.18


class Sketch:
    """Shapes in micrometres, kept per layer until written."""

    def __init__(self):
        self.boxes = {name: [] for name in LAYERS}
        self.cuts = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append(db.DBox(x0, y0, x1, y1))

    def contact(self, layer, x, y):
        self.box(layer, x, y, x + CONTACT, y + CONTACT)

    def label(self, text, layer, x, y, port=False):
        self.labels.append((text, layer, x, y, port))

    def ring(self, layer, x0, y0, x1, y1, width, abut=False):
        # four sides, overlapping at the corners unless abut
        inset = width if abut else 0.0
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)
        self.box(layer, x0 + inset, y0, x1 - inset, y0 + width)
        self.box(layer, x0 + inset, y1 - width, x1 - inset, y1)

    def cut(self, layers, x0, y0, x1, y1):
        self.cuts.append((layers, db.DBox(x0, y0, x1, y1)))

    def write(self, path, cell_name="sampling_head"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)
        for name, boxes in self.boxes.items():
            if not boxes:
                continue
            index = layout.layer(*LAYERS[name])
            region = db.Region()
            for box in boxes:
                region.insert(box.to_itype(layout.dbu))
            cut_region = db.Region()
            for layers, box in self.cuts:
                if name in layers:
                    cut_region.insert(box.to_itype(layout.dbu))
            if cut_region.is_empty():
                for box in boxes:
                    cell.shapes(index).insert(box)
            else:
                cell.shapes(index).insert(region - cut_region)
        for text, layer, x, y, port in self.labels:
            index = layout.layer(*LABEL[layer])
            cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
            if port:
                pin = layout.layer(*PIN[layer])
                cell.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        layout.write(path)


# Devices

def nmos(sketch, x, y, width=1.0, source=None, drain=None, gate=None):
    sketch.box("diff", x, y, x + 2.0, y + width)
    sketch.box("nsdm", x - IMPLANT, y - IMPLANT, x + 2.0 + IMPLANT, y + width + IMPLANT)
    sketch.box("poly", x + 0.925, y - 0.3, x + 1.075, y + width + 0.3)
    sketch.box("poly", x + 0.8, y + width + 0.3, x + 1.2, y + width + 0.75)
    terminals = ((0.3, source), (1.53, drain))
    for offset, name in terminals:
        sketch.contact("licon", x + offset, y + width / 2 - 0.085)
        sketch.box("li1", x + offset - 0.1, y + 0.2, x + offset + 0.27, y + width - 0.2)
        if name:
            sketch.label(name, "li1", x + offset + 0.085, y + width / 2)
    sketch.contact("licon", x + 0.915, y + width + 0.44)
    sketch.box("li1", x + 0.85, y + width + 0.35, x + 1.15, y + width + 0.7)
    if gate:
        sketch.label(gate, "li1", x + 1.0, y + width + 0.525)


def pmos(sketch, x, y):
    sketch.box("nwell", x - 0.5, y - 0.5, x + 2.5, y + 1.5)
    sketch.box("diff", x, y, x + 2.0, y + 1.0)
    sketch.box("psdm", x - IMPLANT, y - IMPLANT, x + 2.0 + IMPLANT, y + 1.0 + IMPLANT)
    sketch.box("poly", x + 0.925, y - 0.3, x + 1.075, y + 1.3)


def mim(sketch, x, y, side=3.0, label=None):
    sketch.box("met3", x - 0.5, y - 0.5, x + side + 0.5, y + side + 0.5)
    sketch.box("capm", x, y, x + side, y + side)
    middle = side / 2
    sketch.box("via3", x + middle - 0.1, y + middle - 0.1, x + middle + 0.1, y + middle + 0.1)
    sketch.box("met4", x + middle - 0.5, y + middle - 0.5, x + middle + 0.5, y + middle + 0.5)
    if label:
        sketch.label(label, "met4", x + middle, y + middle)


# Rings

def tap_ring(sketch, implant, x0, y0, x1, y1, width, abut=False, contacts=True):
    sketch.ring("tap", x0, y0, x1, y1, width, abut)
    sketch.ring(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT, width + 2 * IMPLANT)
    sketch.ring("li1", x0, y0, x1, y1, width)
    if contacts:
        step = 1.0
        count = int((x1 - x0 - 2 * width) / step)
        for index in range(count):
            cx = x0 + width + 0.2 + index * step
            sketch.contact("licon", cx, y0 + width / 2 - 0.085)
            sketch.contact("licon", cx, y1 - width / 2 - 0.085)


def n_ring(sketch, x0, y0, x1, y1, net="VDD", contacts=True):
    width = 0.4
    tap_ring(sketch, "nsdm", x0, y0, x1, y1, width, contacts=contacts)
    sketch.ring("nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL, width + 2 * WELL)
    if net:
        sketch.label(net, "li1", (x0 + x1) / 2, y0 + width / 2)


def p_ring(sketch, x0, y0, x1, y1, net="VSS", abut=False, contacts=True, width=0.5):
    tap_ring(sketch, "psdm", x0, y0, x1, y1, width, abut=abut, contacts=contacts)
    # met1 rail along the bottom side, tied to the ring li1 through mcons
    sketch.box("met1", x0, y0, x1, y0 + width)
    x = x0 + width
    while x + CONTACT < x1 - width:
        sketch.contact("mcon", x, y0 + width / 2 - 0.085)
        x += 1.0
    if net:
        sketch.label(net, "met1", x0 + 1.0, y0 + width / 2, port=True)


# Head sketch: S1a in its N-well ring, a second NMOS, a PMOS and a MIM, all in the P+ ring

P_OUTER = (-3.5, -3.5, 16.0, 6.5)


def head(options):
    sketch = Sketch()
    s1a_at = options.get("s1a_at", (0.0, 0.0))
    other_at = options.get("other_at", (6.0, 0.0))
    nmos(sketch, *s1a_at, source="VIN", drain=options.get("s1a_drain", "M"), gate="G")
    nmos(sketch, *other_at, drain=options.get("other_drain"))
    pmos(sketch, 6.0, 3.5)
    mim(sketch, options.get("mim_x", 10.5), 0.0, label="A")

    n_gap = options.get("n_gap")
    n_ring(sketch, -1.5, -1.5, 3.5, 3.3, net=options.get("n_net", "VDD"),
           contacts=options.get("n_contacts", True))
    if n_gap:
        sketch.cut(("tap", "licon", "li1"), *n_gap)

    rings = [lambda: p_ring(sketch, *P_OUTER, net=options.get("p_net", "VSS"),
                            abut=options.get("p_abut", False),
                            contacts=options.get("p_contacts", True))]
    if "inner_ring" in options:
        inner = lambda: tap_ring(sketch, "psdm", 9.8, -0.7, 14.2, 3.7, 0.4)
        rings.insert(0 if options["inner_ring"] == "first" else 1, inner)
    for draw in rings:
        draw()
    if options.get("p_gap"):
        sketch.cut(("tap", "licon", "li1"), *options["p_gap"])

    for extra in options.get("extras", []):
        extra(sketch)
    return sketch


def stray_label(name, layer="met1"):
    def draw(sketch):
        sketch.box(layer, 20.0, 20.0, 21.0, 21.0)
        sketch.label(name, layer, 20.5, 20.5)
    return draw


def second_finger(sketch):
    nmos(sketch, 9.0, 4.0, source="VIN", drain="M", gate="G")


CASES = {
    "good": {},
    "p_abut": {"p_abut": True},
    "p_gap": {"p_gap": (15.3, 1.0, 16.1, 3.0)},
    "p_gap_5nm": {"p_gap": (15.3, 1.0, 16.1, 1.005)},
    "n_gap": {"n_gap": (-1.6, 0.5, -1.0, 1.5)},
    "device_outside": {"extras": [lambda sketch: nmos(sketch, 18.0, 0.0)]},
    "mim_outside": {"extras": [lambda sketch: mim(sketch, 18.0, 0.0)]},
    "mim_inside_5nm": {"mim_x": 15.5 - 0.005 - 3.0},
    "mim_over_5nm": {"mim_x": 15.5 + 0.005 - 3.0},
    "p_on_vdd": {"p_net": "VDD", "extras": [stray_label("VSS")]},
    "p_no_contact": {"p_contacts": False},
    "p_unlabelled": {"p_net": None, "extras": [stray_label("VSS")]},
    "p_shorted_vdd": {"extras": [lambda sketch: sketch.label("VDD", "met1", 14.0, -3.25)]},
    "n_on_vss": {"n_net": "VSS"},
    "n_no_contact": {"n_contacts": False},
    "s1a_outside": {"s1a_at": (6.0, 0.0), "other_at": (0.0, 0.0)},
    "s1a_finger_outside": {"extras": [second_finger]},
    "inner_loop_first": {"inner_ring": "first"},
    "inner_loop_last": {"inner_ring": "last"},
    "no_vss": {"p_net": None},
    "no_s1a": {"s1a_drain": "N", "other_drain": "M"},
}


def write_cases(directory):
    os.makedirs(directory, exist_ok=True)
    for name, options in CASES.items():
        head(options).write(os.path.join(directory, name + ".gds"))
    with open(os.path.join(directory, "garbled.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)))


# Real-head copies

def flat_top(path, cell_name):
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(cell_name):
        raise SystemExit("make_cases: no cell %s in %s" % (cell_name, path))
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


def layer_region(layout, cell, layer):
    return db.Region(cell.shapes(layout.layer(*layer)))


def ring_slice(layout, cell, layers):
    # largest P+ tap loop, crossed at the middle of its hole on the left side
    ptap = (layer_region(layout, cell, layers["tap"]) & layer_region(layout, cell, layers["psdm"])) \
        - layer_region(layout, cell, layers["nwell"])
    loops = [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]
    if not loops:
        raise SystemExit("make_cases: no P+ tap loop to cut")
    loop = max(loops, key=lambda polygon: polygon.bbox().area())
    outer = loop.bbox()
    middle = outer.center().y
    half = int(round(1.0 / layout.dbu))
    line = db.Region(db.Box(outer.left - 10, middle - 1, outer.right + 10, middle + 1))
    pieces = sorted((db.Region(loop) & line).each(), key=lambda polygon: polygon.bbox().left)
    crossing = pieces[0].bbox()
    margin = int(round(0.1 / layout.dbu))
    return db.Box(crossing.left - margin, middle - half, crossing.right + margin, middle + half)


def cut_ring(source, target, cell_name, kit="sky130"):
    layers = HEAD_LAYERS[kit]
    layout, cell = flat_top(source, cell_name)
    window = db.Region(ring_slice(layout, cell, layers))
    removed = 0
    for layer in layers["cut"]:
        index = layout.layer(*layer)
        region = db.Region(cell.shapes(index))
        if layer == layers["tap"]:
            removed = (region & window).area()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region - window)
    if removed == 0:
        raise SystemExit("make_cases: the slice missed the P+ ring")
    layout.write(target)


def relabel(source, target, cell_name, kit="sky130"):
    layers = HEAD_LAYERS[kit]
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(cell_name):
        raise SystemExit("make_cases: no cell %s in %s" % (cell_name, source))
    cell = layout.cell(cell_name)
    renamed = 0
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == "VSS":
                shape.text_string = "GND"
                renamed += 1
    if renamed == 0:
        raise SystemExit("make_cases: no VSS label in %s" % cell_name)

    # VSS must still name some net, or the check cannot run at all
    box = cell.dbbox()
    x, y = box.right + 5.0, box.top + 5.0
    cell.shapes(layout.layer(*layers["met1"])).insert(db.DBox(x, y, x + 1.0, y + 1.0))
    cell.shapes(layout.layer(*layers["label"])).insert(
        db.DText("VSS", db.DTrans(db.DVector(x + 0.5, y + 0.5))))
    layout.write(target)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "cases":
        write_cases(arguments[1])
    elif len(arguments) in (4, 5) and arguments[0] == "cut":
        cut_ring(*arguments[1:])
    elif len(arguments) in (4, 5) and arguments[0] == "relabel":
        relabel(*arguments[1:])
    else:
        raise SystemExit("usage: make_cases.py cases OUTDIR | cut IN OUT CELL [KIT] | relabel IN OUT CELL [KIT]")


if __name__ == "__main__":
    main(sys.argv[1:])
