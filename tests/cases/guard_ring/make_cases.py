# Guard-ring test layouts

import os
import sys

import klayout.db as kdb

DIFF, TAP, POLY, LICON, POLY_RESISTOR = (65, 20), (65, 44), (66, 20), (66, 44), (66, 13)
LI1, MCON, MET1, NSDM, PSDM = (67, 20), (67, 44), (68, 20), (93, 44), (94, 20)
MET1_LABEL, MET1_PIN = (68, 5), (68, 16)

CONTACT = 0.17
RING_WIDTH = 0.6
WIDTH = 2.0
LENGTH = 0.15


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(kdb.DBox(left, bottom, right, top))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, text, x, y, pin):
    layout = cell.layout()
    cell.shapes(layout.layer(*(MET1_PIN if pin else MET1_LABEL))).insert(kdb.DText(text, x, y))
    if pin:
        square(cell, MET1_PIN, x, y, 0.3)


def nfet(cell, x, y):
    """Draw an nfet whose gate spans x..x+0.15 and y..y+2; return its gate contact point."""
    box(cell, DIFF, x - 0.6, y, x + LENGTH + 0.6, y + WIDTH)
    box(cell, NSDM, x - 0.725, y - 0.125, x + LENGTH + 0.725, y + WIDTH + 0.125)

    # Draw the gate and its contact stack up to met1
    box(cell, POLY, x, y - 0.13, x + LENGTH, y + WIDTH + 0.3)
    box(cell, POLY, x - 0.09, y + WIDTH + 0.3, x + LENGTH + 0.09, y + WIDTH + 0.63)
    contact_x, contact_y = x + LENGTH / 2, y + WIDTH + 0.465
    square(cell, LICON, contact_x, contact_y, CONTACT)
    square(cell, LI1, contact_x, contact_y, 0.4)
    square(cell, MCON, contact_x, contact_y, CONTACT)
    square(cell, MET1, contact_x, contact_y, 0.46)

    # Draw the source and drain contacts
    for side_x in (x - 0.3, x + LENGTH + 0.3):
        for contact_y_sd in (y + 0.5, y + 1.0, y + 1.5):
            square(cell, LICON, side_x, contact_y_sd, CONTACT)
        box(cell, LI1, side_x - 0.085, y + 0.2, side_x + 0.085, y + WIDTH - 0.2)
    return contact_x, contact_y


def dummy(cell, x, y, through_resistor=False):
    """Draw an nfet whose gate, source and drain are one net, or meet only through a poly resistor."""
    contact_x, contact_y = nfet(cell, x, y)

    # Join source and drain on met1
    for side_x in (x - 0.3, x + LENGTH + 0.3):
        square(cell, MCON, side_x, y + 1.5, CONTACT)
    box(cell, MET1, x - 0.415, y + 1.35, x + LENGTH + 0.415, y + 1.65)
    if not through_resistor:
        box(cell, MET1, contact_x - 0.175, y + 1.35, contact_x + 0.175, contact_y)
        return

    # Carry the gate's poly up through a resistor body to a contact joined to the source and drain
    box(cell, POLY, x, y + WIDTH + 0.63, x + LENGTH, y + WIDTH + 1.6)
    box(cell, POLY_RESISTOR, x - 0.1, y + WIDTH + 0.8, x + LENGTH + 0.1, y + WIDTH + 1.3)
    box(cell, POLY, x - 0.09, y + WIDTH + 1.6, x + LENGTH + 0.09, y + WIDTH + 1.93)
    top_y = y + WIDTH + 1.765
    square(cell, LICON, contact_x, top_y, CONTACT)
    square(cell, LI1, contact_x, top_y, 0.4)
    square(cell, MCON, contact_x, top_y, CONTACT)
    box(cell, MET1, x - 0.9, top_y - 0.23, contact_x + 0.23, top_y + 0.23)
    box(cell, MET1, x - 0.9, y + 1.35, x - 0.6, top_y)
    box(cell, MET1, x - 0.9, y + 1.35, x - 0.415, y + 1.65)


def side_points(start, end, pitch):
    (x0, y0), (x1, y1) = start, end
    length = abs(x1 - x0) + abs(y1 - y0)
    count = int(length // pitch)
    points = [(x0 + (x1 - x0) * step * pitch / length, y0 + (y1 - y0) * step * pitch / length)
              for step in range(count + 1)]
    if length - count * pitch > 1e-6:
        points.append((x1, y1))
    return points


def ring(cell, hole, pitch=1.0, contacts=True, gap=False, net="VSS", pin=False):
    left, bottom, right, top = hole
    width = RING_WIDTH

    # Draw the tap, with a 1 um gap in the right side if asked
    box(cell, TAP, left - width, bottom - width, right + width, bottom)
    box(cell, TAP, left - width, top, right + width, top + width)
    box(cell, TAP, left - width, bottom, left, top)
    middle = (bottom + top) / 2
    gap_range = (middle - 0.5, middle + 0.5) if gap else None
    if gap:
        box(cell, TAP, right, bottom, right + width, gap_range[0])
        box(cell, TAP, right, gap_range[1], right + width, top)
    else:
        box(cell, TAP, right, bottom, right + width, top)

    # Draw the implant, li1 and met1 rings
    for layer, grow in ((PSDM, 0.125), (LI1, 0.0), (MET1, 0.0)):
        outer = (left - width - grow, bottom - width - grow, right + width + grow, top + width + grow)
        inner = (left + grow, bottom + grow, right - grow, top - grow)
        box(cell, layer, outer[0], outer[1], outer[2], inner[1])
        box(cell, layer, outer[0], inner[3], outer[2], outer[3])
        box(cell, layer, outer[0], inner[1], inner[0], inner[3])
        box(cell, layer, inner[2], inner[1], outer[2], inner[3])

    # Place licon and mcon along the centre line, corner to corner
    offset = width / 2
    corners = [(left - offset, bottom - offset), (right + offset, bottom - offset),
               (right + offset, top + offset), (left - offset, top + offset)]
    points = []
    for index, corner in enumerate(corners):
        for point in side_points(corner, corners[(index + 1) % 4], pitch):
            if point not in points:
                points.append(point)
    for x, y in points:
        in_gap = gap and x > right and gap_range[0] - CONTACT < y < gap_range[1] + CONTACT
        if contacts and not in_gap:
            square(cell, LICON, x, y, CONTACT)
        square(cell, MCON, x, y, CONTACT)

    label(cell, net, (left + right) / 2, bottom - offset, pin)


# Each case: ring hole, devices (net, gate left edge) in file order at one diff bottom, ring options.
SMALL = (0.0, 0.0, 20.0, 12.0)
LARGE = (0.0, 0.0, 40.0, 40.0)
ROW = [("VSS", 7.0), ("VP", 9.0), ("VN", 11.0), ("VSS", 13.0)]

CASES = {
    "intact": dict(hole=SMALL, devices=ROW, y=5.0),
    "no_ring": dict(hole=SMALL, devices=ROW, y=5.0, ring=None),
    "gap": dict(hole=SMALL, devices=ROW, y=5.0, ring=dict(gap=True)),
    "no_contacts": dict(hole=SMALL, devices=ROW, y=5.0, ring=dict(contacts=False)),
    "wrong_net": dict(hole=SMALL, devices=ROW, y=5.0, ring=dict(net="GND")),
    "sparse_contacts": dict(hole=SMALL, devices=ROW, y=5.0, ring=dict(pitch=5.2 + CONTACT)),
    "spaced_contacts": dict(hole=SMALL, devices=ROW, y=5.0, ring=dict(pitch=4.8 + CONTACT)),
    "far_16": dict(hole=LARGE, y=19.0,
                   devices=[("VSS", 13.85), ("VP", 15.85), ("VN", 24.0), ("VSS", 26.0)]),
    "near_14": dict(hole=LARGE, y=19.0,
                    devices=[("VSS", 11.85), ("VP", 13.85), ("VN", 26.0), ("VSS", 28.0)]),
    "unequal_far_first": dict(hole=LARGE, y=19.0,
                              devices=[("VP", 15.85), ("VSS", 18.0), ("VSS", 28.0), ("VN", 30.0)]),
    "unequal_far_last": dict(hole=LARGE, y=19.0,
                             devices=[("VP", 9.85), ("VSS", 12.0), ("VSS", 22.0), ("VN", 24.0)]),
    "no_pair": dict(hole=SMALL, y=5.0,
                    devices=[("VSS", 7.0), ("INP", 9.0), ("INN", 11.0), ("VSS", 13.0)]),
    "hierarchy_pins": dict(hole=SMALL, devices=ROW, y=5.0, hierarchy=True, ring=dict(pin=True)),
}


# Each pair case: rows of (kind, gate left edge, shift down), kind a gate net, D a dummy, R a
# dummy tied through a poly resistor, X a gate on another net
UPPER, LOWER = 10.0, 5.0
CROSS_QUAD = {
    UPPER: [("D", 2.0), ("VP", 4.0), ("VN", 6.0), ("D", 8.0)],
    LOWER: [("D", 2.0), ("VN", 4.0), ("VP", 6.0), ("D", 8.0)],
}
NARROW = [("D", 0.0), ("VP", 2.0, 0.44), ("VN", 4.0), ("VN", 6.0), ("VP", 8.0), ("D", 10.0)]
WIDE = [("D", -0.75), ("VN", 1.25), ("VP", 3.75), ("VP", 6.25), ("VN", 8.75), ("D", 10.75)]

PAIR_CASES = {
    "cross_quad": CROSS_QUAD,
    "separate_rows": {
        UPPER: [("D", 2.0), ("VP", 4.0), ("VP", 6.0), ("D", 8.0)],
        LOWER: [("D", 2.0), ("VN", 4.0), ("VN", 6.0), ("D", 8.0)],
    },
    "no_left_dummy": {UPPER: CROSS_QUAD[UPPER][1:], LOWER: CROSS_QUAD[LOWER]},
    "no_right_dummy": {UPPER: CROSS_QUAD[UPPER], LOWER: CROSS_QUAD[LOWER][:-1]},
    "offset_inside": {UPPER: CROSS_QUAD[UPPER], LOWER: [("D", 2.0), ("VN", 4.0, 0.19), ("VP", 6.0), ("D", 8.0)]},
    "offset_past": {UPPER: CROSS_QUAD[UPPER], LOWER: [("D", 2.0), ("VN", 4.0, 0.21), ("VP", 6.0), ("D", 8.0)]},
    "pitch_least_upper": {UPPER: NARROW, LOWER: WIDE},
    "pitch_least_lower": {UPPER: WIDE, LOWER: NARROW},
    "other_nearer": {UPPER: [("D", 0.0), ("X", 2.0)] + CROSS_QUAD[UPPER][1:], LOWER: CROSS_QUAD[LOWER]},
    "dummy_nearer": {UPPER: [("X", 0.0), ("D", 2.0)] + CROSS_QUAD[UPPER][1:], LOWER: CROSS_QUAD[LOWER]},
    "dummy_gap_2_05": {UPPER: [("D", 1.8)] + CROSS_QUAD[UPPER][1:], LOWER: CROSS_QUAD[LOWER]},
    "dummy_gap_1_95": {UPPER: [("D", 1.9)] + CROSS_QUAD[UPPER][1:], LOWER: CROSS_QUAD[LOWER]},
    "resistor_tie": {UPPER: [("R", 2.0)] + CROSS_QUAD[UPPER][1:], LOWER: CROSS_QUAD[LOWER]},
    "one_per_row": {
        UPPER: [("D", 2.0), ("VP", 4.0), ("D", 6.0)],
        LOWER: [("D", 2.0), ("VN", 4.0), ("D", 6.0)],
    },
    "no_vn": {
        UPPER: [("D", 2.0), ("VP", 4.0), ("INN", 6.0), ("D", 8.0)],
        LOWER: [("D", 2.0), ("INN", 4.0), ("VP", 6.0), ("D", 8.0)],
    },
}


def make_pair_case(name, rows):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for row_y, devices in rows.items():
        for kind, x, *shift in devices:
            y = row_y - (shift[0] if shift else 0.0)
            if kind in ("D", "R"):
                dummy(top, x, y, through_resistor=kind == "R")
            else:
                contact_x, contact_y = nfet(top, x, y)
                label(top, "BN" if kind == "X" else kind, contact_x, contact_y, False)
    return layout


def make_case(name, hole, devices, y, ring_options=None, hierarchy=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    # Draw each device, in its own cell when hierarchy is asked, as Magic's gencells are
    for index, (net, x) in enumerate(devices):
        if hierarchy:
            device = layout.create_cell(f"sky130_fd_pr__nfet_01v8_{index}")
            contact_x, contact_y = nfet(device, 0.0, 0.0)
            top.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(x, y)))
            label(top, net, x + contact_x, y + contact_y, True)
        else:
            contact_x, contact_y = nfet(top, x, y)
            label(top, net, contact_x, contact_y, False)

    if ring_options is not None:
        if hierarchy:
            holder = layout.create_cell("guard_ring")
            ring(holder, hole, **ring_options)
            top.insert(kdb.DCellInstArray(holder.cell_index(), kdb.DTrans()))
        else:
            ring(top, hole, **ring_options)
    return layout


def main(argv):
    if len(argv) != 1:
        print("usage: make_cases.py OUTPUT_FOLDER")
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)

    # Write the layouts
    for name, case in CASES.items():
        ring_options = case.get("ring", {})
        layout = make_case(name, case["hole"], case["devices"], case["y"], ring_options,
                           case.get("hierarchy", False))
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"make_cases: wrote {path}")

    for name, rows in PAIR_CASES.items():
        path = os.path.join(folder, f"{name}.gds")
        make_pair_case(name, rows).write(path)
        print(f"make_cases: wrote {path}")

    # Write an empty file, a text file and a cut-off GDS under GDS names
    empty = os.path.join(folder, "empty.gds")
    open(empty, "w").close()
    print(f"make_cases: wrote {empty}")
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "w") as stream:
        stream.write("this is not a GDS stream\n")
    print(f"make_cases: wrote {garbled}")
    with open(os.path.join(folder, "intact.gds"), "rb") as stream:
        data = stream.read()
    truncated = os.path.join(folder, "truncated.gds")
    with open(truncated, "wb") as stream:
        stream.write(data[: len(data) // 2])
    print(f"make_cases: wrote {truncated}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
