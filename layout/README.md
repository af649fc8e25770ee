# vdba layout

The vdba block (constant-gm reference and folded-cascode transconductor) is drawn by Magic
scripts from the sizes in `xschem/vdba.params`; a change there changes the layout on the next
`make layout`. Every device is a kit generator cell (`sky130_fd_pr__nfet_01v8`, `..._pfet_01v8`,
`..._res_high_po_0p69`).

## Floorplan

From bottom to top:

| part | contents |
| --- | --- |
| nfet row | XMK XMM1 XMM2, corridor, XMN3 XMB1 XMS1 XMR1 XMR2 |
| lower channel | met1 tracks, reached by met2 risers from the row below and the band above |
| band | XCN XCP and the pair cell `vdba_pair`, corridor, the resistor array |
| upper channel | as the lower one, for the band and the pfet row |
| pfet row | XMT1 XMC1 XMC2 XMT2, corridor, XMPT XMP3 XMP1 XMP2 |

- Each row device has the generator's guard ring: p taps to VSS around nfets, n taps in the
  device's nwell to VDD around pfets. Neighbouring pfets share one nwell.
- The corridor is a column without devices, between the left and right parts of every row. A
  net that both channels carry has a vertical met2 line there; so does a net that a channel
  splits (see below). The port labels sit on these lines.
- The matched halves sit side by side: XMM1 XMM2 beside the tail XMK, XMT1 XMC1 XMC2 XMT2, and the pfet
  mirror XMP3 XMP1 XMP2.
- A device wider than 10 um a finger is drawn in more fingers (XMR2: 2 of 8 um); netgen merges
  them again. Finger widths and lengths are rounded to 10 nm (the pair's 3.875 um finger is
  drawn 3.88 um, 0.13% over), well inside LVS's 1%.

## Routing

Each device pin is a via1 on the device's met1 (a contact column, a gate strap that joins all
fingers, or the met1 of a guard ring), with a met2 riser straight up or down into the channel
beside its row. In a channel, every net gets a met1 track; the tracks are packed by their left
ends, and a net whose riser comes from below must lie below a net whose riser comes from above at
the same x. Where those constraints form a cycle, one net is split into its pins from below and its
pins from above, on two tracks joined in the corridor. `make layout` prints the nets it split in
each channel (with the present sizes, VDD above the band and none below). Risers of one net
closer than met2 spacing are joined into one shape.

| pitch | um |
| --- | --- |
| track | 0.46 |
| corridor line | 0.42 |
| risers, least | 0.40 |

## Pair cell

`vdba_pair` holds the input pair as a cross-quad, with a dummy at both ends of each row, inside a
closed p+ guard ring (tap, licon, li1, mcon and met1 all round) tied to VSS:

| row | devices |
| --- | --- |
| upper, reached from above | XMD1 XM1A (VP) XM2A (VN) XMD2 |
| lower, reached from below | XMD3 XM2B (VN) XM1B (VP) XMD4 |

The ring is drawn by one block of `layout/vdba_pair.tcl`, from `# Draw the guard ring` to the
line before `# Report the cell`. Without it, the layout still builds and LVS still matches, but
`rules/guard_ring.py` fails and Magic's LU.2 (n diffusion over 15 um from a p tap) fails.

## Resistors

All resistors are units of `sky130_fd_pr__res_high_po_0p69`, `res_width` by `res_length`, in one
generator array with one guard ring. The degeneration halves RDP and RDN are in the middle, RTP/RTN and
RMP/RMN are mirrored about it, and the bias chains RB and RTB are split unit by unit to both
sides and interleaved there. With the present sizes the order, left to right, is:

    XRDUM1 XRTB11 XRB7 XRTB9 XRB5 XRTB7 XRTB5 XRB3 XRTB3 XRB1 XRTB1 XRMP1 XRTP1 XRDP1 XRDN1
    XRTN1 XRMN1 XRTB2 XRB2 XRTB4 XRB4 XRTB6 XRTB8 XRB6 XRTB10 XRB8 XRTB12 XRDUM2

`make layout` prints the order for the sizes it read. A unit's ends alternate between bottom and
top along its chain, so every inner node of a chain stays in one channel. The dummies XRDUM1 and
XRDUM2 have both ends on VSS; signoff's LVS drops them as shorted dummies.

## Scripts

| file | draws |
| --- | --- |
| `layout/procs.tcl` | nothing: sizes, wiring pitches, via, riser, track and label procedures, the MOS pin model, the channel router |
| `layout/vdba_pair.tcl` | cell `vdba_pair`: pair, dummies, gate straps, guard ring |
| `layout/vdba.tcl` | cell `vdba`: rows, resistor array, channels, corridor, port labels; sources the other two and writes all cells |
| `layout/layout.mk` | the rule of `make layout` |

## Generator cells

Magic names a generator cell by a short hash of its parameter values, and two different sets
can hash to the same name. With the present sizes two nfets do (W = 4 um in one finger and
W = 8 um in two), and `make layout` prints

    vdba: Magic's hash names two parameter sets sky130_fd_pr__nfet_01v8_VLF24J, so the second is drawn under a salted name

`make_gencell` in `layout/procs.tcl` then adds a parameter `salt`, which the generator ignores,
so the second set is drawn in a cell of another name with its own geometry. The message is
harmless. Without the retry, Magic would draw the second device into the first one's cell, and
LVS would find the wrong width.

## Build and check

    make layout

writes `build/gds/vdba.gds` and `build/mag/*.mag` (log in `build/mag/vdba.log`) in about a
second. You check the guard ring with

    $PYTHON_EXE rules/guard_ring.py build/gds/vdba.gds --top vdba

## Ports

All seven are labelled in the top cell, with `port make`, on a met2 corridor line of their net.

| port | direction |
| --- | --- |
| VP, VN | pair gates |
| Z | output current |
| BN, BP | bias lines of the reference |
| VDD, VSS | supplies; only VSS taps the substrate |

## Results

From `signoff run signoff/vdba.toml` at commit f923a4c, whose drc item runs Magic's full rules and the kit's KLayout deck, and from `make check-guard`:

| item | value |
| --- | --- |
| bbox | (0, -10.10) to (88.44, 43.99) um, 88.4 x 54.1 um |
| area (signoff) | 4776 um2 |
| DRC | no violation |
| LVS | 35 devices and 21 nets match uniquely in netgen's report, after parallel devices are merged, 7 ports, no property errors |
| guard ring | PASS, 8 pair gates inside a closed VSS ring |
