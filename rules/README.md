# Rules of the input pair

The vdba block's input pair is a cross-quad between dummies, inside a closed p+ tap ring tied
to VSS. `signoff`'s DRC and LVS see neither the ring nor the placement, so two rules of the
project check them on the block's GDS. `make check-guard` runs both, each to its end even where
the other fails, and fails if either does.

## Guard-ring rule

The pair must sit close enough to the ring's tap to be safe from latch-up. You run the rule with

    $PYTHON_EXE rules/guard_ring.py build/gds/vdba.gds --top vdba

| option | default | meaning |
| --- | --- | --- |
| `GDS` | | layout to check |
| `--top CELL` | the file's single top cell | cell to check; it is flattened first, so gencells and subcells count |
| `--pair-nets VP,VN` | `VP,VN` | labels of the pair's gate nets |
| `--ground VSS` | `VSS` | label of the ring's net |
| `--distance 15` | 15 um | largest distance from any point of a pair gate to its ring (sky130's tap-to-diffusion limit) |
| `--contact-stretch 5` | 5 um | longest run of ring tap without a licon contact |

What the rule does:

- A pair gate is poly (66/20) over diff (65/20) outside nwell (64/20) whose poly net carries a
  pair label. Nets run poly - licon - li1 - mcon - met1 - via - met2 - via2 - met3 (up to met5);
  labels are text on the layer's purpose 5 or 16 (Magic writes 68/5 text and 68/16 pins). The
  body of a poly resistor (poly under 66/13) is cut out of the poly, so a resistor does not join
  the nets at its two ends.
- A ring is a p+ tap polygon, tap (65/44) and psdm (94/20) outside nwell, with a hole that holds
  the gate. A C-shaped ring has no hole and does not count. Each gate is checked against the
  innermost ring around it.
- The ring passes when every point of its tap lies within half the stretch limit (in x and y) of
  a licon (66/44) on it, so no run between contact edges exceeds 5 um, and when its net carries
  the ground label.
- The gate's distance is from its farthest point to the ring.

| result | exit | last line |
| --- | --- | --- |
| every pair gate passes | 0 | `guard ring: PASS (N pair gates inside a closed VSS ring)` |
| any fault, or no gate on a pair net | 1 | `guard ring: FAIL (...)` |
| missing, empty or unreadable GDS, missing top cell, bad option | 2 | `guard ring: FAIL: ...` |

Each pair gate gets one line, and each ring it uses gets one. A fault line begins with
`guard ring: FAIL:` and names the reason: `is not inside a closed p+ tap ring`,
`ring has no contacts`, `ring stretch of N um without a contact`, `ring is not on net VSS`,
`is N um from the ring, over 15 um`, `no pair gates found`.

## Common-centroid rule

The VP and VN halves of the pair must share one centroid, so that a linear gradient of
threshold or thickness across the pair moves both halves alike, and every row of the pair must
end in a dummy at both ends, so that the outer fingers have the neighbours that the inner ones
have. You run the rule with

    $PYTHON_EXE rules/common_centroid.py build/gds/vdba.gds --top vdba

| option | default | meaning |
| --- | --- | --- |
| `GDS` | | layout to check |
| `--top CELL` | the file's single top cell | cell to check, flattened first |
| `--pair-nets VP,VN` | `VP,VN` | labels of the two halves' gate nets |
| `--pitch-fraction 0.05` | 0.05 | largest distance between the two centroids, as a fraction of the pair's pitch |
| `--dummy-gap 2` | 2 um | largest gap from a row's outer pair gate to the dummy beyond it |

A linear gradient shifts VP against VN in proportion to the distance between their centroids.
Two halves placed side by side are one pitch apart, so the bound of 0.05 leaves at most a
twentieth of that shift. It is still far above the 5 nm grid on which the devices are placed, so
an exact cross-quad never fails on rounding. The dummy gap of 2 um leaves room above the
1.38 um at which the pair's devices and dummies stand apart in vdba, and a dummy farther away no
longer stands where a neighbouring device would.

What the rule does:

- Gates, nets and labels are found as in the guard-ring rule. A gate on a pair net belongs to
  that half. Gates of one half on one diffusion form a device.
- Pair gates whose heights overlap form a row. The pair's pitch is the least distance in x
  between the centres of two neighbouring pair devices of a row.
- Each half's centroid is the mean of its gate centres, weighted by gate area. The distance
  between the two centroids must not exceed the fraction of the pitch.
- Beyond each end of a row, the nearest gate that overlaps the row in height must lie within the
  dummy gap and be a dummy, whose gate and the diffusion on both its sides are one net (so a
  dummy tied only through a poly resistor does not count).

| result | exit | last line |
| --- | --- | --- |
| both halves share one centroid, every row ends in dummies | 0 | `common centroid: PASS (N pair devices in N rows share one centroid, each row between dummies)` |
| any fault, or no gate on a pair net | 1 | `common centroid: FAIL (...)` |
| missing, empty or unreadable GDS, missing top cell, bad option | 2 | `common centroid: FAIL: ...` |

Each row gets one line with its devices from left to right, and the centroids get one. A fault
line begins with `common centroid: FAIL:` and names the reason:
`VP and VN centroids are N um apart, over N um`, `row N (...) has no dummy at its left end`
(or right end, with the nearest gate's place and why it fails), `no row holds two pair devices,
so the pair has no pitch`, `no pair gates found on net VN`.

On vdba (`make check-guard`), both rows pass with their dummies 1.380 um from the pair, and the
centroids are 0.000 um apart against a bound of 0.284 um (0.05 of the 5.670 um pitch). With the
cross-quad undone (`tests/faults/cross_quad_undone.patch`), the centroids are 10.580 um apart.

## Tests

You run the tests of both rules with `$PYTHON_EXE -m pytest tests/test_guard_ring.py -v`. They
draw their layouts with `tests/cases/guard_ring/make_cases.py` into a temporary folder.
