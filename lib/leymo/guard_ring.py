# Guard-ring check of the sampling head layout, run by the Python that has klayout.db

import argparse
import os
import sys

import klayout.db as db

# Kit layer tables
#
# A kit with a tap layer (sky130) draws taps apart from the device diffusion.
# A kit without one (sg13g2) draws both on Activ, and the implant tells them apart.

KITS = {
    "sky130": {
        "layers": {
            "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
            "p_implant": (94, 20), "n_implant": (93, 44), "poly": (66, 20),
            "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
            "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
            "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
            "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44),
        },
        "tap": "tap",
        "contact": ("licon", "li1"),
        "stack": [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
                  ("met3", "via3", "met4"), ("met4", "via4", "met5")],
        "mim": [("capm", "via3", "met4"), ("cap2m", "via4", "met5")],
        "labels": [
            ("li1", 67, (5, 16, 20)), ("met1", 68, (5, 16, 20)), ("met2", 69, (5, 16, 20)),
            ("met3", 70, (5, 16, 20)), ("met4", 71, (5, 16, 20)), ("met5", 72, (5, 16, 20)),
            ("poly", 66, (5, 16, 20)), ("ptap ntap", 65, (5, 44)), ("nsd psd", 65, (6, 16, 20)),
        ],
    },
    "sg13g2": {
        "layers": {
            "nwell": (31, 0), "diff": (1, 0), "p_implant": (14, 0), "n_implant": (7, 0),
            "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
            "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
            "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
            "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
            "mim": (36, 0), "vmim": (129, 0),
        },
        "tap": None,
        "contact": ("cont", "metal1"),
        "stack": [("metal1", "via1", "metal2"), ("metal2", "via2", "metal3"),
                  ("metal3", "via3", "metal4"), ("metal4", "via4", "metal5"),
                  ("metal5", "topvia1", "topmetal1"), ("topmetal1", "topvia2", "topmetal2")],
        "mim": [("mim", "vmim", "topmetal1")],
        "labels": [
            ("metal1", 8, (0, 1, 2, 25)), ("metal2", 10, (0, 1, 2, 25)),
            ("metal3", 30, (0, 1, 2, 25)), ("metal4", 50, (0, 1, 2, 25)),
            ("metal5", 67, (0, 1, 2, 25)), ("topmetal1", 126, (0, 1, 2, 25)),
            ("topmetal2", 134, (0, 1, 2, 25)), ("poly", 5, (0, 1, 2)),
            ("nsd psd ptap ntap", 1, (0, 1, 2)),
        ],
    },
}


class CannotRun(Exception):
    pass


def say(text):
    print("guard_ring: " + text)


def microns(layout, point):
    return "(%.3f, %.3f)" % (point.x * layout.dbu, point.y * layout.dbu)


# Layout reading

def load(path, cell_name):
    if not os.path.isfile(path):
        raise CannotRun("no layout file %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    if not layout.has_cell(cell_name):
        raise CannotRun("no cell %s in %s" % (cell_name, path))
    return layout, layout.cell(cell_name)


def top_labels(layout, cell, kit):
    # Only top-cell labels name nets. The port labels of a subcell (head_amp) would
    # otherwise add their own names to the supply nets.
    labels = []
    for roles, number, datatypes in kit["labels"]:
        for datatype in datatypes:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.append((text.string, roles.split(), text.trans.disp))
    return labels


# Connectivity

class Extraction:
    def __init__(self, layout, cell, kit):
        self.layout = layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, (number, datatype) in kit["layers"].items():
            self.layers[name] = self.l2n.make_layer(layout.layer(number, datatype), name)

        nwell = self.layers["nwell"]
        p_implant = self.layers["p_implant"]
        if kit["tap"]:
            tap = self.layers[kit["tap"]]
            ptap = (tap & p_implant) - nwell
            ntap = tap & self.layers["n_implant"] & nwell
            diff = self.layers["diff"]
        else:
            active = self.layers["diff"]
            ptap = (active & p_implant) - nwell
            ntap = (active & nwell) - p_implant
            diff = active - ptap - ntap
        poly = self.layers["poly"]
        ndiff = diff - nwell
        pdiff = diff & nwell
        derived = {
            "ptap": ptap, "ntap": ntap,
            "ngate": poly & ndiff, "pgate": poly & pdiff,
            "nsd": ndiff - poly, "psd": pdiff - poly,
        }
        for name, region in derived.items():
            self.l2n.register(region, name)
            self.layers[name] = region
        self.gates = poly & diff
        self.mims = db.Region()
        for cap, _via, _upper in kit["mim"]:
            self.mims += self.layers[cap]

        self.l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                 {"SD": derived["nsd"], "G": derived["ngate"], "P": poly})
        self.l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"),
                                 {"SD": derived["psd"], "G": derived["pgate"], "P": poly})

        # front end to the first metal
        contact_name, first_metal = kit["contact"]
        contact = self.layers[contact_name]
        for name in ("ptap", "ntap", "nsd", "psd", "poly", contact_name, first_metal):
            self.l2n.connect(self.layers[name])
        for name in ("ptap", "ntap", "nsd", "psd", "poly"):
            self.l2n.connect(self.layers[name], contact)
        self.l2n.connect(contact, self.layers[first_metal])

        # metal stack
        # A via on a MIM plate also overlaps the metal under the plate, so it is split off
        # and connects the plate alone.
        on_cap = {}
        for cap, via, upper in kit["mim"]:
            on_cap.setdefault(via, db.Region())
            on_cap[via] += self.layers[cap]
        for lower, via, upper in kit["stack"]:
            plain = self.layers[via] - on_cap.get(via, db.Region())
            self.l2n.register(plain, via + "_plain")
            for name in (lower, upper):
                self.l2n.connect(self.layers[name])
            self.l2n.connect(plain)
            self.l2n.connect(self.layers[lower], plain)
            self.l2n.connect(plain, self.layers[upper])
        for cap, via, upper in kit["mim"]:
            landed = self.layers[via] & self.layers[cap]
            self.l2n.register(landed, via + "_on_" + cap)
            self.l2n.connect(self.layers[cap])
            self.l2n.connect(landed)
            self.l2n.connect(self.layers[cap], landed)
            self.l2n.connect(landed, self.layers[upper])

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().top_circuit()

    def net_at(self, roles, point):
        for role in roles:
            net = self.l2n.probe_net(self.layers[role], point)
            if net is not None:
                return net.cluster_id
        return None

    def net_of_polygon(self, role, polygon):
        piece = polygon.decompose_convex()[0]
        points = list(piece.each_point())
        x = sum(point.x for point in points) // len(points)
        y = sum(point.y for point in points) // len(points)
        return self.net_at([role], db.Point(x, y))

    def gate_of(self, device):
        region = db.Region()
        for shapes in self.l2n.shapes_of_terminal(device.terminal_ref("G")).values():
            region += shapes
        return region & self.layers["ngate"]


# Loops

class Loop:
    def __init__(self, polygon):
        self.polygon = polygon
        hull = db.Polygon(list(polygon.each_point_hull()))
        self.area = hull.area()
        self.inside = db.Region(hull) - db.Region(polygon)

    def outside(self, targets):
        return targets.not_inside(self.inside)


def loops_of(region):
    loops = [Loop(polygon) for polygon in region.merged().each() if polygon.holes() > 0]
    return sorted(loops, key=lambda loop: (-loop.area, loop.polygon.bbox().left, loop.polygon.bbox().bottom))


def largest_shape(region):
    polygons = list(region.merged().each())
    if not polygons:
        return None
    return max(polygons, key=lambda polygon: (polygon.bbox().area(), -polygon.bbox().left))


def names_of(net, names_by_net):
    return sorted(names_by_net.get(net, set()))


def count(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def describe(names):
    return ", ".join(names) if names else "no labelled net"


def ring_checks(extraction, names_by_net, tag, title, role, targets, what, supply):
    """Closure and net of one ring kind; returns the two results."""
    layout = extraction.layout
    loops = loops_of(extraction.layers[role])
    enclosing = [loop for loop in loops if loop.outside(targets).is_empty()]

    if enclosing:
        say("%s closed around %s pass" % (tag, what))
        closed = True
    elif loops:
        stray = loops[0].outside(targets)
        first = min(stray.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        say("%s closed FAIL: the largest %s loop leaves %d of %d shapes outside, first at %s"
            % (tag, title, stray.count(), targets.merged().count(), microns(layout, first.bbox().center())))
        closed = False
    else:
        say("%s closed FAIL: no closed %s loop" % (tag, title))
        closed = False

    if enclosing:
        nets = [(loop, names_of(extraction.net_of_polygon(role, loop.polygon), names_by_net))
                for loop in enclosing]
        good = [loop for loop, names in nets if names == [supply]]
        if good:
            say("%s on %s pass" % (tag, supply))
            return closed, True
        say("%s on %s FAIL: the ring is on %s" % (tag, supply, describe(nets[0][1])))
        return closed, False

    shape = largest_shape(extraction.layers[role])
    if shape is None:
        say("%s on %s FAIL: no %s shape" % (tag, supply, title))
    else:
        names = names_of(extraction.net_of_polygon(role, shape), names_by_net)
        say("%s on %s FAIL: no ring encloses them, the largest %s shape is on %s"
            % (tag, supply, title, describe(names)))
    return closed, False


def check(kit_name, path, cell_name):
    if kit_name not in KITS:
        raise CannotRun("unknown kit %s (known: %s)" % (kit_name, ", ".join(sorted(KITS))))
    kit = KITS[kit_name]
    layout, cell = load(path, cell_name)
    labels = top_labels(layout, cell, kit)
    if not any(name == "VSS" for name, _roles, _point in labels):
        raise CannotRun("no label VSS in cell %s" % cell_name)

    cell.flatten(-1, True)
    extraction = Extraction(layout, cell, kit)

    names_by_net = {}
    nets_by_name = {}
    for name, roles, point in labels:
        net = extraction.net_at(roles, point)
        if net is None:
            continue
        names_by_net.setdefault(net, set()).add(name)
        nets_by_name.setdefault(name, set()).add(net)

    # S1a, the NMOS between VIN and M
    vin_nets = nets_by_name.get("VIN", set())
    m_nets = nets_by_name.get("M", set())
    switch = db.Region()
    fingers = 0
    for device in extraction.circuit.each_device():
        if device.device_class().name != "NMOS":
            continue
        source = device.net_for_terminal("S")
        drain = device.net_for_terminal("D")
        if source is None or drain is None:
            continue
        ends = (source.cluster_id, drain.cluster_id)
        if (ends[0] in vin_nets and ends[1] in m_nets) or (ends[0] in m_nets and ends[1] in vin_nets):
            gate = extraction.gate_of(device)
            if gate.is_empty():
                raise CannotRun("no gate shape for S1a at %s" % device.trans.disp)
            switch += gate
            fingers += 1
    if fingers == 0:
        raise CannotRun("no S1a (no NMOS between the nets labelled VIN and M)")

    targets = extraction.gates + extraction.mims
    what = "%s and %s" % (count(extraction.gates.merged().count(), "gate"),
                          count(extraction.mims.merged().count(), "MIM plate"))
    results = ring_checks(extraction, names_by_net, "p_ring", "P+ tap", "ptap", targets, what, "VSS")
    results += ring_checks(extraction, names_by_net, "n_ring", "N+ tap", "ntap", switch,
                           "S1a (%s)" % count(fingers, "gate"), "VDD")
    return all(results)


def main():
    parser = argparse.ArgumentParser(description="Guard rings of the sampling head")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", default="sampling_head")
    arguments = parser.parse_args()
    try:
        passed = check(arguments.kit, arguments.gds, arguments.cell)
    except CannotRun as error:
        say("cannot run: %s" % error)
        return 2
    except Exception as error:
        say("cannot run: %s: %s" % (type(error).__name__, error))
        return 2
    say("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
