# vdba layout

The vdba block holds the constant-gm reference and the transconductor. The transconductor is a
degenerated nfet pair in an isolated p-well with a 480 um tail, loaded by a pfet mirror whose
gates a source follower holds, and a MiM capacitor sits across the follower. Magic scripts draw it from the sizes in
`xschem/vdba.params`, so a change there changes the layout on the next `make layout`. Every
device is a kit generator cell (`sky130_fd_pr__nfet_01v8`, `..._pfet_01v8`,
`..._res_high_po_1p41`, `..._cap_mim_m3_1`).

## Floorplan

From bottom to top:

| part | left of the corridor | right of the corridor |
| --- | --- | --- |
| lower row | XMK_LEFT | XMK_RIGHT |
| lower channel | met1 tracks, reached by met2 risers from the row below and the band above | |
| band | XCF with XCC over it, the pair cell `vdba_pair` | the resistor array |
| upper channel | as the lower one, for the band and the upper row | |
| upper row | XCN XMFS XMF XMP1 XMP2 | XMP3_REF XMP1_REF XMP2_REF XCP XMN3 XMS1 XMR1 XMR2 |

The tail XMK is drawn as two cells of half its fingers each, XMK_LEFT and XMK_RIGHT, one at each
side of the corridor. Netgen merges them again, as it merges any parallel fingers.

The MiM capacitor XCC stands over the MOS capacitor XCF, which saves its area. XCF's top is its
gate on net bt, which XCF itself holds still, so the coupling to XCC's bottom plate does no harm.
XCC's top plate (net a) reaches a metal3 island through a metal4 tab and via3, and its bottom
plate (net g) drops a via2 beside the cap. Both come down to metal2 and rise into the upper
channel, while XCF's pins go down.

The follower XMF, its sink XMFS and the reference's nfets share the upper row with the pfets of
their stage. Each row device has the generator's guard ring, which is a p tap ring on VSS around
an nfet and an n tap ring in the device's own well around a pfet. The mirror pfets XMP1 and XMP2
stand side by side, XMP2 mirrored about the line between them, and each has a well of its own,
tied to its own source (m1 and m2). Pfets whose wells carry different nets are placed 1.3 um
apart (nwell.2a asks 1.27 um), while the reference pfets and XCP abut and share one VDD well.

The corridor is a column without devices between the left and right parts of every row. A net
that both channels carry has a vertical met2 line there, and so does a net that a channel splits
(see below). Most port labels sit on these lines.

The sources of the pair's two sides, nets s1 and s2 of the scripts, are the ports SP and SN.
Their corridor lines go on down past the lower channel, between the two tail halves, to the
block's bottom edge, where SP and SN are labelled 0.42 um apart, so a capacitor between them is
reached from below the block. Below their lowest tracks this adds 14.2 um of met2 to s1 and
12.9 um to s2, which cross only the met1 tracks of the lower channel. The extracted netlists of
`signoff run signoff/vdba.toml` with and without these lines differ by 2.4 fF on SP and 2.3 fF
on SN, of which 1.6 fF lies between them, 0.2 fF couples SP to a and none couples either to Z.
The corridor keeps its order, in which the line of s1 stands beside that of a. With s1 and s2
moved to the corridor's left end (commit 8a0d3ce), most of the 3.5 fF between s1 and a was gone,
and the mirror path of the gm bench rose by 2.8 % to 3.8 % at the seven corners in
`signoff run signoff/vdba.toml`, so the lines stay where they are.

A device wider than 10 um a finger is drawn in more fingers (XMP1 and XMP2 in 16 of 10 um, XMF
in 3 of 7 um), and netgen merges them again. XCF is drawn in one 20 um finger, which makes it
square. Finger widths and lengths are rounded to 10 nm, well inside LVS's 1%.

## Pair cell

`vdba_pair` holds the input pair as a cross-quad, with a dummy at both ends of each row:

| row | devices |
| --- | --- |
| upper, reached from above | XMD1 XM1A (VP) XM2A (VN) XMD2 |
| lower, reached from below | XMD3 XM2B (VN) XM1B (VP) XMD4 |

The pair's bodies are on net t, so the pair sits in a deep n-well pocket, and the cell holds the
pocket with its well ring and the guard ring around them. From the inside out, you find these
shapes around the rows:

| shape | layers | net |
| --- | --- | --- |
| body strip between the rows, 1 um past their ends | p+ tap, licon, li1, mcon, met1 | t |
| n-well ring, 1.5 um wide | n-well with a closed n+ tap, licon, li1, mcon and met1 | VDD |
| deep n-well under the pocket, its edge 0.4 um inside the ring's outer edge | deep n-well | VDD, through the ring |
| guard ring | closed p+ tap, licon, li1, mcon, met1 | VSS |

The n-well ring reaches 0.4 um outside the deep n-well (nwell.5) and 1.1 um inside it (nwell.6
asks 1.03 um). The dummies have all four terminals on t. The strip's ends carry its pins, one
rising into each channel.

LVS does not see the dummies, because netgen drops a device whose terminals are all shorted. A
schematic without its dummies still matches this layout. The common-centroid rule of
`make check-guard` (`rules/common_centroid.py`) checks them instead: at each end of each row,
the nearest gate beyond the outer pair gate must lie within 2 um and be tied gate to source and
drain. The same rule checks that the VP devices and the VN devices share one centroid within
0.05 of the pair's pitch, which neither LVS nor the mismatch benches would notice, because
mismatch sampling has no gradient. Its options and the reasons for both bounds are in the user
guide Rules of the input pair, section Common-centroid rule.

The body tap is a single open strip on purpose. `rules/guard_ring.py` judges each pair gate
against the innermost closed p+ tap ring around it, and a closed ring of t taps would hide the
VSS ring from it. The strip also keeps every n diffusion of the pocket within Magic's LU.2.1
distance whatever the width of the rows.

The cell's bbox reaches 3 um above the deep n-well, so that with the least channel of 1.5 um
the pfet wells of the upper row keep 4.5 um from it (nwell.7). Its other sides face only nfets
and resistors and stop 0.3 um outside the VSS ring.

The guard ring is drawn by one block of `layout/vdba_pair.tcl`, from `# Draw the guard ring` to
the line before `# Report the cell`. Without it, the layout still builds and passes DRC and LVS,
but `make check-guard` fails, which `tests/faults/guard_ring_deleted.patch` checks. The order of
the rows is set by `pair_rows` in the same script. With VP in one row and VN in the other, the
layout again passes DRC and LVS, and the common-centroid rule fails, which
`tests/faults/cross_quad_undone.patch` checks.

## Resistors

All resistors are units of `sky130_fd_pr__res_high_po_1p41`, `res_width` by `res_length`, in one
generator array with one guard ring. The degeneration halves RDP and RDN are in the middle, and
RMP and RMN are mirrored about them. The filter chain RF and the reference's chain RB each put
their first half on the left and their second half on the right, interleaved there, so that
neighbouring units of one chain stay close. With the present sizes the order, left to right, is:

    XRDUM1 XRF1 XRB1 XRF2 XRF3 XRB2 XRF4 XRF5 XRB3 XRF6 XRF7 XRB4 XRF8 XRF9 XRB5 XRF10 XRF11 XRB6
    XRF12 XRMP2 XRMP1 XRDP1 XRDN1 XRMN1 XRMN2 XRF13 XRB7 XRF14 XRF15 XRF16 XRB8 XRF17 XRF18 XRB9
    XRF19 XRF20 XRB10 XRF21 XRF22 XRF23 XRB11 XRF24 XRDUM2

`make layout` prints the order for the sizes it read. A unit's ends alternate between bottom and
top along its chain, so every inner node of a chain stays in one channel. The dummies XRDUM1 and
XRDUM2 have both ends on VSS, and signoff's LVS drops them as shorted dummies.

## Routing

Each device pin is a via1 on the device's met1 (a contact column, a gate strap that joins all
fingers, or the met1 of a ring), with a met2 riser straight up or down into the channel beside
its row. XCC's two pins are already on met2 and get no via1. In a channel, every net gets a met1
track. The tracks are packed by their left ends, and a net whose riser comes from below must lie
below a net whose riser comes from above at the same x. Where those constraints form a cycle, one
net is split into its pins from below and its pins from above, on two tracks joined in the
corridor. `make layout` prints the tracks and the nets it split in each channel. Risers of one net
closer than met2 spacing are joined into one shape.

| pitch | um |
| --- | --- |
| track | 0.46 |
| corridor line | 0.42 |
| risers, least | 0.40 |

## Scripts

| file | draws |
| --- | --- |
| `layout/procs.tcl` | nothing: sizes, wiring pitches, via, riser, track, tap and label procedures, the MOS pin model, stacking, the channel router |
| `layout/vdba_pair.tcl` | cell `vdba_pair`: pair, dummies, gate straps, body strip, deep n-well and its ring, guard ring |
| `layout/vdba.tcl` | cell `vdba`: rows, resistor array, MiM capacitor, channels, corridor, port labels; sources the other two and writes all cells |
| `layout/layout.mk` | the rule of `make layout` |

## Generator cells

Magic names a generator cell by a short hash of its parameter values, and two different sets can
hash to the same name. `make_gencell` in `layout/procs.tcl` works the name out first and, on a
collision, adds a parameter `salt`, which the generator ignores, so that the second set is drawn
in a cell of another name with its own geometry. `make layout` then prints

    vdba: Magic's hash names two parameter sets NAME, so the second is drawn under a salted name

and the message is harmless. With the present sizes no two sets collide. Without the retry,
Magic would draw the second device into the first one's cell, and LVS would find the wrong size.

## Build and check

    make netlist layout

writes `build/gds/vdba.gds` and `build/mag/*.mag` (log in `build/mag/vdba.log`) in a few seconds.
You check the guard ring and the common centroid with `make check-guard`, which runs

    $PYTHON_EXE rules/guard_ring.py build/gds/vdba.gds --top vdba
    $PYTHON_EXE rules/common_centroid.py build/gds/vdba.gds --top vdba

and DRC, LVS, extraction and the planted faults with `signoff run signoff/vdba.toml`.

## Ports

All nine are labelled in the top cell with `port make`, on met2, except BP and VDD, which are
labelled on the met1 of their track.

| port | where | direction |
| --- | --- | --- |
| VP, VN | corridor line | pair gates |
| Z | corridor line | output current |
| BN | corridor line | nfet bias line of the reference |
| BP | left end of its upper track | pfet bias line of the reference |
| SP, SN | bottom edge, at the foot of its corridor line | sources of the VP and VN sides of the pair |
| VDD | left end of its upper track | supply |
| VSS | corridor line | ground, the only net that taps the substrate |

## Results

| item | value | printed by |
| --- | --- | --- |
| bbox | (0.000, -10.100) to (140.670, 51.630) um, 140.7 x 61.7 um, 8684 um2 | `make layout` |
| tracks | 10 tracks below the band (no net split), 15 above (no net split) | `make layout` |
| area | vdba.area_um2=8677.1 | `signoff run signoff/vdba.toml -v` |
| DRC | pass vdba: no violation | `signoff run signoff/vdba.toml -v` |
| LVS | pass vdba: 65 devices and 9 ports match | `signoff run signoff/vdba.toml -v` |
| PEX | pass vdba: 986.9 fF and 0 resistors of wiring | `signoff run signoff/vdba.toml -v` |
| faults | PASS, 4 of 4 items passed | `signoff run signoff/vdba.toml -v` |
| guard ring | guard ring: PASS (8 pair gates inside a closed VSS ring), each gate 11.155 um from ring 6 | `make check-guard` |
| common centroid | common centroid: PASS (4 pair devices in 2 rows share one centroid, each row between dummies), centroids 0.000 um apart (bound 0.284 um), dummies 1.380 um from the pair | `make check-guard` |

The drc item runs Magic's full rules and the kit's KLayout deck. The faults item planted each bug
in a copy and saw it caught:

| fault | caught by |
| --- | --- |
| `pair_w_halved` | spec:k: 1.26732 (at least 1.5, at most 1.675) at ff_hot |
| `guard_ring_deleted` | the command exited with 2 and printed 'guard ring: FAIL' |
| `startup_disabled` | spec:startup_supply: 0.000163293 uA (at least 60, at most 220) at ss_cold |
| `cross_quad_undone` | the command exited with 2 and printed 'common centroid: FAIL: VP and VN centroids are' (10.580 um apart, over 0.284 um, in `make check-guard` on a patched copy) |

Each planted patch in `tests/faults/` holds hunks without context lines (the `diff -U0` form,
which `patch -p1` applies), so it depends only on the lines it changes. A patch whose context
held the dummies of the schematic would otherwise fail to apply once they are gone, and its
fault run would stop on the patch rather than test the change it plants. `pair_w_halved.patch`
applies with `patch -p1 --dry-run` on a copy whose schematic has no dummies.
