# Common-centroid rule of the vdba block

import argparse
import sys

import klayout.db as kdb

from guard_ring import InputError, extract, flat_region, has_name, inside_point, load, net_names


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"common centroid: FAIL: {message}")
        sys.exit(2)


def parse_arguments(argv):
    parser = Parser(description="Check that the two halves of the input pair share one centroid "
                    "and that every row of the pair ends in a dummy at both ends.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="top cell (default: the file's single top cell)")
    parser.add_argument("--pair-nets", default="VP,VN", help="labels of the two pair gate nets (default VP,VN)")
    parser.add_argument("--pitch-fraction", type=float, default=0.05,
                        help="largest distance between the two centroids, as a fraction of the pair's pitch "
                        "(default 0.05)")
    parser.add_argument("--dummy-gap", type=float, default=2.0,
                        help="largest gap in um from a row's outer pair gate to its end dummy (default 2)")
    arguments = parser.parse_args(argv)
    arguments.pair_nets = [name.strip() for name in arguments.pair_nets.split(",") if name.strip()]
    if len(arguments.pair_nets) != 2 or has_name(arguments.pair_nets[:1], arguments.pair_nets[1]):
        parser.error("--pair-nets must name two different nets")
    if not (arguments.pitch_fraction > 0 and arguments.dummy_gap > 0):
        parser.error("--pitch-fraction and --dummy-gap must be positive")
    return arguments


class Gate:
    def __init__(self, polygon, names, net, left_net, right_net, diffusion):
        self.polygon = polygon
        self.box = polygon.bbox()
        self.area = polygon.area()
        self.names = names
        self.net = net
        self.left_net = left_net
        self.right_net = right_net
        self.diffusion = diffusion
        self.pair_net = None

    def is_dummy(self):
        # A dummy's gate and the diffusion on both its sides are one net, so it never conducts.
        if self.pair_net is not None or self.net is None:
            return False
        return all(side is not None and side.cluster_id == self.net.cluster_id
                   for side in (self.left_net, self.right_net))


def overlaps_in_y(box, low, high):
    return box.bottom < high and box.top > low


def main(argv):
    arguments = parse_arguments(argv)
    first, second = arguments.pair_nets
    print(f"common centroid: checking {arguments.gds}, pair nets {first}, {second}, "
          f"offset limit {arguments.pitch_fraction:g} of the pitch, dummy gap {arguments.dummy_gap:g} um")

    try:
        layout, cell = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"common centroid: FAIL: {error}")
        return 2

    dbu = layout.dbu
    l2n, regions = extract(layout, cell)

    def um(value):
        return value * dbu

    def place(point):
        return f"({um(point.x):.3f}, {um(point.y):.3f})"

    # Find the nfet gates, their nets and their diffusions
    nwell = flat_region(layout, cell, "nwell")
    diffusion = (flat_region(layout, cell, "diff") - nwell).merged()
    gate_region = (flat_region(layout, cell, "poly") & diffusion).merged()
    diffusions = list(diffusion.each())
    gates = []
    for polygon in gate_region.each():
        box = polygon.bbox()
        net = l2n.probe_net(regions["poly_wire"], inside_point(polygon))
        left = l2n.probe_net(regions["source_drain"], kdb.Point(box.left - 1, box.center().y))
        right = l2n.probe_net(regions["source_drain"], kdb.Point(box.right + 1, box.center().y))
        owner = next(index for index, shape in enumerate(diffusions)
                     if not kdb.Region(shape).interacting(kdb.Region(polygon)).is_empty())
        gate = Gate(polygon, net_names(net), net, left, right, owner)
        for pair_net in arguments.pair_nets:
            if has_name(gate.names, pair_net):
                gate.pair_net = pair_net
        gates.append(gate)
    pair_gates = [gate for gate in gates if gate.pair_net is not None]
    print(f"common centroid: top cell {cell.name}, {len(gates)} nfet gates, {len(pair_gates)} on the pair nets")

    missing_nets = [net for net in arguments.pair_nets if all(gate.pair_net != net for gate in pair_gates)]
    for pair_net in missing_nets:
        print(f"common centroid: FAIL: no pair gates found on net {pair_net}")
    if missing_nets:
        print(f"common centroid: FAIL (no gate on {', '.join(missing_nets)})")
        return 1

    # Group the pair gates into rows of overlapping height
    rows = []
    for gate in sorted(pair_gates, key=lambda item: (item.box.bottom, item.box.left)):
        if rows and overlaps_in_y(gate.box, rows[-1]["low"], rows[-1]["high"]):
            rows[-1]["gates"].append(gate)
            rows[-1]["high"] = max(rows[-1]["high"], gate.box.top)
        else:
            rows.append({"gates": [gate], "low": gate.box.bottom, "high": gate.box.top})

    # Group the gates of each row into devices, one net on one diffusion
    devices = []
    for number, row in enumerate(rows, 1):
        row["name"] = f"row {number} (y {um(row['low']):.3f} to {um(row['high']):.3f} um)"
        row["devices"] = []
        for gate in sorted(row["gates"], key=lambda item: item.box.left):
            device = next((known for known in row["devices"] if known["net"] == gate.pair_net
                           and known["diffusion"] == gate.diffusion), None)
            if device is None:
                device = {"net": gate.pair_net, "diffusion": gate.diffusion, "gates": []}
                row["devices"].append(device)
            device["gates"].append(gate)
        for device in row["devices"]:
            area = sum(gate.area for gate in device["gates"])
            device["x"] = sum(gate.box.center().x * gate.area for gate in device["gates"]) / area
        row["devices"].sort(key=lambda item: item["x"])
        devices.extend(row["devices"])

    faults = []

    # Check that both ends of each row are dummies
    gap_limit = int(round(arguments.dummy_gap / dbu))
    for row in rows:
        ends = []
        row_left = min(gate.box.left for gate in row["gates"])
        row_right = max(gate.box.right for gate in row["gates"])
        others = [gate for gate in gates if gate.pair_net is None
                  and overlaps_in_y(gate.box, row["low"], row["high"])]
        for side in ("left", "right"):
            if side == "left":
                beyond = [(row_left - gate.box.right, gate) for gate in others if gate.box.right <= row_left]
            else:
                beyond = [(gate.box.left - row_right, gate) for gate in others if gate.box.left >= row_right]
            if not beyond:
                faults.append(f"{row['name']} has no dummy at its {side} end (no gate beyond its pair gates)")
                continue
            gap, nearest = min(beyond, key=lambda item: item[0])
            where = f"the nearest gate, at {place(nearest.box.center())}"
            if gap > gap_limit:
                faults.append(f"{row['name']} has no dummy at its {side} end ({where}, is "
                              f"{um(gap):.3f} um from the pair, over {arguments.dummy_gap:g} um)")
            elif not nearest.is_dummy():
                faults.append(f"{row['name']} has no dummy at its {side} end ({where}, is not tied "
                              f"gate to source and drain)")
            else:
                ends.append(f"{side} dummy {um(gap):.3f} um")
        names = " ".join(device["net"] for device in row["devices"])
        if len(ends) == 2:
            print(f"  {row['name']}: {names}, {', '.join(ends)} from the pair: ok")
        else:
            print(f"  {row['name']}: {names}")

    # Find the pitch: the least distance between neighbouring pair devices of a row
    spacings = [right["x"] - left["x"] for row in rows
                for left, right in zip(row["devices"], row["devices"][1:])]
    pitch = min(spacings) if spacings else None
    if pitch is None:
        faults.append("no row holds two pair devices, so the pair has no pitch")

    # Check that both halves share one centroid
    centroids = {}
    for pair_net in arguments.pair_nets:
        half = [gate for gate in pair_gates if gate.pair_net == pair_net]
        area = sum(gate.area for gate in half)
        centroids[pair_net] = (sum(gate.box.center().x * gate.area for gate in half) / area,
                               sum(gate.box.center().y * gate.area for gate in half) / area)
    (x1, y1), (x2, y2) = centroids[first], centroids[second]
    offset = ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5
    described = (f"{first} centroid ({um(x1):.3f}, {um(y1):.3f}) um, {second} centroid "
                 f"({um(x2):.3f}, {um(y2):.3f}) um, {um(offset):.3f} um apart")
    if pitch is not None:
        limit = arguments.pitch_fraction * pitch
        if offset > limit:
            faults.append(f"{first} and {second} centroids are {um(offset):.3f} um apart, over "
                          f"{um(limit):.3f} um ({arguments.pitch_fraction:g} of the {um(pitch):.3f} um pitch)")
        else:
            print(f"  {described}, within {um(limit):.3f} um ({arguments.pitch_fraction:g} of the "
                  f"{um(pitch):.3f} um pitch): ok")

    for fault in faults:
        print(f"common centroid: FAIL: {fault}")
    if faults:
        count = f"{len(faults)} fault" + ("s" if len(faults) > 1 else "")
        print(f"common centroid: FAIL ({count} in {len(devices)} pair devices, {len(rows)} rows)")
        return 1
    print(f"common centroid: PASS ({len(devices)} pair devices in {len(rows)} rows share one centroid, "
          f"each row between dummies)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
