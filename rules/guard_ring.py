# Guard-ring rule of the vdba block

import argparse
import os
import sys

import klayout.db as kdb

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_resistor": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

CONDUCTORS = ["poly_wire", "source_drain", "tap", "li1", "met1", "met2", "met3", "met4", "met5"]

STACK = [
    ("poly_wire", "licon"),
    ("source_drain", "licon"),
    ("tap", "licon"),
    ("licon", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3"),
    ("via3", "met4"),
    ("met4", "via4"),
    ("via4", "met5"),
]

# Labels are text on the drawing layer number with purpose 5 (label) or 16 (pin).
LABEL_LAYERS = {"poly_wire": 66, "li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL_DATATYPES = (5, 16)


class InputError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"guard ring: FAIL: {message}")
        sys.exit(2)


def parse_arguments(argv):
    parser = Parser(description="Check that every input-pair nfet of a layout lies in a closed, "
                    "contacted p+ tap ring on the ground net, within the latch-up distance.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="top cell (default: the file's single top cell)")
    parser.add_argument("--pair-nets", default="VP,VN", help="labels of the pair gate nets (default VP,VN)")
    parser.add_argument("--ground", default="VSS", help="label of the ring's net (default VSS)")
    parser.add_argument("--distance", type=float, default=15.0,
                        help="largest gate-to-ring distance in um (default 15)")
    parser.add_argument("--contact-stretch", type=float, default=5.0,
                        help="longest ring stretch without a licon contact in um (default 5)")
    arguments = parser.parse_args(argv)
    arguments.pair_nets = [name.strip() for name in arguments.pair_nets.split(",") if name.strip()]
    if not arguments.pair_nets:
        parser.error("--pair-nets names no net")
    if not arguments.ground.strip():
        parser.error("--ground names no net")
    if not (arguments.distance > 0 and arguments.contact_stretch > 0):
        parser.error("--distance and --contact-stretch must be positive")
    return arguments


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no GDS file {path}")

    # Check the GDS header record, since KLayout also reads other formats.
    with open(path, "rb") as stream:
        header = stream.read(4)
    if not header:
        raise InputError(f"{path} is empty")
    if header != b"\x00\x06\x00\x02":
        raise InputError(f"{path} is not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise InputError(f"{path} has {len(tops)} top cells ({names}); give --top")
        cell = tops[0]

    # Flatten so that labels, gencells and rings in any cell meet on one net.
    cell.flatten(True)
    return layout, cell


def extract(layout, cell):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}

    # Split diffusion at the gates so a channel does not join source and drain
    regions["source_drain"] = regions["diff"] - regions["poly"]
    l2n.register(regions["source_drain"], "source_drain")

    # Cut the body of each poly resistor so that it does not join its two ends
    regions["poly_wire"] = regions["poly"] - regions["poly_resistor"]
    l2n.register(regions["poly_wire"], "poly_wire")

    # Connect the stack and its labels
    for name in CONDUCTORS:
        l2n.connect(regions[name])
    for lower, upper in STACK:
        l2n.connect(regions[lower], regions[upper])
    for name, layer_number in LABEL_LAYERS.items():
        for datatype in LABEL_DATATYPES:
            texts = l2n.make_text_layer(layout.layer(layer_number, datatype), f"{name}_text_{datatype}")
            l2n.connect(regions[name], texts)

    l2n.extract_netlist()
    return l2n, regions


def flat_region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def inside_point(polygon):
    pieces = polygon.decompose_trapezoids()
    piece = max(pieces, key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return kdb.Point(x, y)


def net_names(net):
    if net is None or not net.name:
        return []
    return [name.strip() for name in net.name.split(",") if name.strip()]


def has_name(names, wanted):
    return any(name.upper() == wanted.upper() for name in names)


def describe_net(names):
    return "net " + ",".join(names) if names else "an unlabelled net"


def smallest_cover(target, source, high):
    # Bisect on the sizing of source for the smallest growth that covers target.
    low = 0
    while low < high:
        middle = (low + high) // 2
        if (target - source.sized(middle)).is_empty():
            high = middle
        else:
            low = middle + 1
    return low


class Ring:
    def __init__(self, number, polygon):
        self.number = number
        self.polygon = polygon
        self.region = kdb.Region(polygon)
        self.hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
        self.area = self.hull.area()
        self.faults = None

    def encloses(self, gate_region):
        return (not gate_region.inside(self.hull).is_empty()
                and gate_region.interacting(self.region).is_empty())

    def size(self):
        return max(self.hull.bbox().width(), self.hull.bbox().height())

    def distance(self, gate_region):
        return smallest_cover(gate_region, self.region, self.size())

    def longest_stretch(self, contacts):
        # A stretch of length s between contact edges is covered once the contacts grow by s/2.
        return 2 * smallest_cover(self.region, contacts, self.size())


def main(argv):
    arguments = parse_arguments(argv)
    print(f"guard ring: checking {arguments.gds}, pair nets {', '.join(arguments.pair_nets)}, "
          f"ground {arguments.ground}, limit {arguments.distance:g} um, "
          f"contact stretch {arguments.contact_stretch:g} um")

    try:
        layout, cell = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"guard ring: FAIL: {error}")
        return 2

    dbu = layout.dbu
    l2n, regions = extract(layout, cell)

    def um(value):
        return value * dbu

    def place(point):
        return f"({um(point.x):.3f}, {um(point.y):.3f})"

    # Find the pair gates
    nwell = flat_region(layout, cell, "nwell")
    poly = flat_region(layout, cell, "poly")
    gates = ((poly & flat_region(layout, cell, "diff")) - nwell).merged()
    pair_gates = []
    for gate in gates.each():
        names = net_names(l2n.probe_net(regions["poly_wire"], inside_point(gate)))
        for pair_net in arguments.pair_nets:
            if has_name(names, pair_net):
                pair_gates.append((pair_net, gate))
    pair_gates.sort(key=lambda item: (arguments.pair_nets.index(item[0]), item[1].bbox().center().x,
                                      item[1].bbox().center().y))
    print(f"guard ring: top cell {cell.name}, {gates.count()} nfet gates, "
          f"{len(pair_gates)} on the pair nets")

    missing_nets = [net for net in arguments.pair_nets if all(found != net for found, _ in pair_gates)]
    for pair_net in missing_nets:
        print(f"guard ring: FAIL: no pair gates found on net {pair_net}")
    if not pair_gates:
        print("guard ring: FAIL (no pair gates found)")
        return 1

    # Find the closed p+ tap rings
    p_tap = ((flat_region(layout, cell, "tap") & flat_region(layout, cell, "psdm")) - nwell).merged()
    rings = [polygon for polygon in p_tap.each() if polygon.holes() > 0]
    rings = [Ring(number + 1, polygon) for number, polygon in
             enumerate(sorted(rings, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)))]
    licon = flat_region(layout, cell, "licon")
    stretch_limit = int(round(arguments.contact_stretch / dbu))
    limit = int(round(arguments.distance / dbu))

    def check_ring(ring):
        if ring.faults is not None:
            return ring.faults
        box = ring.polygon.bbox()
        name = f"ring {ring.number} at {place(box.p1)}-{place(box.p2)}"
        ring.faults = []

        # Check the contacts along the ring
        contacts = licon & ring.region
        contact_count = licon.interacting(ring.region).count()
        longest = None
        if contact_count == 0:
            ring.faults.append(f"ring has no contacts ({name})")
        else:
            longest = ring.longest_stretch(contacts)
            if longest > stretch_limit:
                ring.faults.append(f"ring stretch of {um(longest):.3f} um without a contact, "
                                   f"over {arguments.contact_stretch:g} um ({name})")

        # Check the ring's net
        names = net_names(l2n.probe_net(regions["tap"], inside_point(ring.polygon)))
        if not has_name(names, arguments.ground):
            ring.faults.append(f"ring is not on net {arguments.ground} ({name} is on {describe_net(names)})")

        for fault in ring.faults:
            print(f"guard ring: FAIL: {fault}")
        if not ring.faults:
            print(f"  {name}: {contact_count} contacts, longest stretch without one "
                  f"{um(longest):.3f} um, {describe_net(names)}: ok")
        return ring.faults

    # Check each pair gate against its innermost ring
    failed_gates = 0
    for pair_net, gate in pair_gates:
        gate_region = kdb.Region(gate)
        where = f"{pair_net} gate at {place(gate.bbox().center())}"
        enclosing = [ring for ring in rings if ring.encloses(gate_region)]
        if not enclosing:
            print(f"guard ring: FAIL: {where} is not inside a closed p+ tap ring")
            failed_gates += 1
            continue
        ring = min(enclosing, key=lambda candidate: candidate.area)
        ring_faults = check_ring(ring)
        distance = ring.distance(gate_region)
        if distance > limit:
            print(f"guard ring: FAIL: {where} is {um(distance):.3f} um from the ring, "
                  f"over {arguments.distance:g} um")
            failed_gates += 1
        elif ring_faults:
            print(f"guard ring: FAIL: {where} is {um(distance):.3f} um from ring {ring.number}, "
                  f"which fails")
            failed_gates += 1
        else:
            print(f"  {where}: ring {ring.number}, {um(distance):.3f} um from the ring: ok")

    if failed_gates or missing_nets:
        missing = f", no gate on {', '.join(missing_nets)}" if missing_nets else ""
        print(f"guard ring: FAIL ({failed_gates} of {len(pair_gates)} pair gates fail{missing})")
        return 1
    print(f"guard ring: PASS ({len(pair_gates)} pair gates inside a closed {arguments.ground} ring)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
