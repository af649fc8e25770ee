# Guard-ring rule

The vdba block's input pair must sit inside a closed p+ tap ring tied to VSS, close enough to
the tap to be safe from latch-up. `signoff`'s DRC and LVS do not see a guard ring, so you run
this rule on the block's GDS:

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
  labels are text on the layer's purpose 5 or 16 (Magic writes 68/5 text and 68/16 pins).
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

You run its tests with `$PYTHON_EXE -m pytest tests/test_guard_ring.py -v`; they draw their
layouts with `tests/cases/guard_ring/make_cases.py` into a temporary folder.
