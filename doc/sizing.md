# Sizing the vdba block from gm/ID tables

illquad sizes the transconductor and the constant-gm reference of the `vdba` block (see the datasheet [vdba: transconductor and constant-gm reference](vdba.md)) from gm/ID tables that ngspice sweeps at the seven corners of the vdba specification. It returns every device's W, L and fingers and every resistor's unit count, predicts the block's figures at every corner, and writes `xschem/vdba.params`, which the schematics and the layout read. The topology is that of attempt 5 of the noise study: an nfet pair degenerated into one tail, a pfet mirror held by an nfet source follower, and a beta-multiplier reference.

## Commands

| Command | What it does |
|---|---|
| `make tables` | sweeps both devices at every corner into `build/tables/`, `JOBS` ngspice runs at a time (all cores unless you give `JOBS=N`), one thread a run; `make test` runs it first |
| `bin/illquad lut [--jobs N] [--out FOLDER] [--device nfet_01v8\|pfet_01v8] [--corner NAME]` | the same sweep, or a part of it |
| `bin/illquad vdba [options] [--out FILE]` | prints the sizes and the predictions at every corner, and writes them as JSON with `--out` |
| `bin/illquad params [options] [--out FILE]` | writes the params file, `xschem/vdba.params` unless `--out` names another |

Both `vdba` and `params` take these options; without them you get the design's own targets.

| Option | Meaning | Default |
|---|---|---|
| `--gm` | Gm at tt (S) | 260.6 uS, which gives K = 1.5858 with R5 of three units |
| `--pair-gm-id` | gm/ID of the input pair (1/V) | 11.28 |
| `--x` | degeneration factor x = (gm + gmbs)·Rd/2; when given, the design's x at tt must lie within 2 % of it | 1.85, which sets the count of degeneration units |
| `--mirror-drop` | drop across the mirror's degeneration (V), met by the nearest whole count of units | 0.28 |
| `--pair-length`, `--mirror-length`, `--follower-length` | lengths (um), each one of the tables' lengths | 2, 0.5, 0.5 |
| `--supply-budget` | the most supply current at any corner (A) | 220u, the supply row of the specification |

The tables take 2 min 43 s on eight cores (`time make tables JOBS=8`, 9 min 4 s of processor time) and 5 min 4 s on two (`time taskset -c 0,1 bin/illquad lut --jobs 2`). The sizing reads them and takes about 22 s, most of it in reading the fourteen tables. `vdba` and `params` print one line on stdout as each corner is done (`vdba: tt done, 1 of 7, 3.4 s`), and a refusal still gives exactly one line on stderr.

## The tables

Each table holds one device at one corner: nfet_01v8 or pfet_01v8 at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold or ff_hot. The header names the kit, the device, the corner and the grid, and the lookup refuses a table of another kit, device or corner.

| Axis | Grid points |
|---|---|
| L (um) | 0.15, 0.5, 1, 1.5, 2, 4 |
| finger width (um) | 8, 20 |
| Vgs (V) | 0 to 1.8 in steps of 10 mV |
| Vds (V) | 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.9, 1.2 |
| Vsb (V) | 0, 0.1, 0.2, 0.3, 0.45, 0.6 |

| Column | Meaning |
|---|---|
| `id_w` | drain current per um of width (A/um) |
| `gm_id`, `gds_id` | gm/ID and gds/ID (1/V) |
| `gmbs_gm` | gmbs/gm |
| `cgg_w`, `cjd_w` | gate capacitance and drain junction capacitance per um (F/um) |
| `vth`, `vdsat` | threshold and saturation voltage (V) |
| `thermal` | white drain-noise current over 4kT·gm, from `.noise` of the single device at 1 MHz |
| `flicker_w` | flicker drain-noise current at 1 MHz per um of width (A²/Hz/um), from the same `.noise` run |

The noise columns come from `.noise` of each device, split by noise generator, and not from operating-point data. Each ngspice run is one device, corner, length and width, so the runs stay short and the cores stay busy.

The lookup finds Vgs on the branch above the gm/ID peak and interpolates:

| Axis | Law |
|---|---|
| Vgs | linear between rows |
| Vds, Vsb | geometric for ID/W, gds/ID and the flicker density, linear for the rest; gds/ID is harmonic in Vds where the device is saturated at the lower grid Vds |
| L | a power of L between the grid lengths; a length between 0.15 um and 0.5 um is refused, because the kit's model bins change at 0.18 um and 0.25 um |
| finger width | linear in 1/W |

A point outside the grid, a gm/ID above the peak or below the least of the curve, a truncated or garbled table, a table of another kit (the tests name the made-up kit nokit) and a missing column are each refused with a message that names them. A missing or damaged table is refused with the command that rebuilds it, such as `bin/illquad lut --device nfet_01v8 --corner tt`. Note that `make tables` compares file times only, so it leaves a damaged table in place and says there is nothing to be done.

## Second simulation of the lookup

At W = 12 um, L = 1.2 um, gm/ID = 11, Vds = 0.45 V and Vsb = 0.15 V, each off the grid, `tests/test_lut.tcl` reads every column from the table and runs the same device at the Vgs of the table in ngspice. From `make test`:

| Column | nfet tt | nfet ss_hot | pfet tt | pfet ss_hot | Limit |
|---|---|---|---|---|---|
| ID/W | −1.13 % | −1.63 % | +0.79 % | +0.62 % | 2 % |
| gm/ID | +0.42 % | +0.47 % | −0.32 % | −0.20 % | 2 % |
| gds/ID | +1.00 % | +0.60 % | **+3.06 %** | **+2.61 %** | 2 % |
| gmbs/gm | −0.01 % | −0.04 % | +0.04 % | +0.05 % | 2 % |
| Cgg/W | −0.04 % | −0.10 % | +0.14 % | +0.19 % | 2 % |
| Cjd/W | +0.10 % | +0.11 % | +0.08 % | +0.10 % | 2 % |
| Vth | +0.18 % | +0.35 % | −0.07 % | −0.08 % | 2 % |
| Vdsat | −0.43 % | −0.53 % | +0.45 % | +0.44 % | 2 % |
| thermal | −0.15 % | −0.20 % | +0.09 % | +0.22 % | 10 % |
| flicker | −2.06 % | −2.73 % | +0.12 % | +0.06 % | 10 % |

The pfet's gds/ID misses and is listed on `signoff/pending` as `illquad:miss:lut_pfet_gds_id`. Three laws were tried, each judged at other points than this one:

| Attempt | Law of gds/ID | pfet tt | pfet ss_hot |
|---|---|---|---|
| 1 | geometric in Vds, power of L | +4.17 % | +3.64 % |
| 2 | harmonic in Vds where saturated, power of L (kept) | +3.06 % | +2.61 % |
| 3 | as 2, with a quadratic in log L through three grid lengths | not kept: at L 3 um it missed by up to 9 % on the nfet | |

With only L off the grid (L 1.2 um, W 8 um, Vds 0.4 V, Vsb 0.1 V) the pfet's gds/ID is 1.6 % high, and with only Vds off it is 0.7 % high: between L 1 um and 1.5 um the pfet's Early voltage does not grow as a power of L. A grid length near 1.25 um would close it; the sizing meets its own checks without it, because gds/ID enters the predictions only through the mirror's gain and the current out of Z.

## The sizing

illquad sizes at tt and 1.8 V, at the core level VCM + 0.3 V:

1. The degeneration units from x and Gm, with gmbs/gm of the pair at its own source-bulk voltage (the degeneration drop, as its bodies are on the tail node), iterated with the pair's width.
2. The pair's width from its gm/ID and current, two fingers a device.
3. The tail of 60 diode units and the reference current, with the tail's drain at the tail node; R_B from the beta multiplier, and then the R_B of the three unit counts nearest whose predicted Gm at tt lies nearest the target.
4. The mirror's degeneration units from its drop, the whole count nearest it, and its fingers of 20 um from its gm/ID.
5. The follower's width from its gm/ID at its own Vds and Vsb, biased by a sink of two reference units.
6. R5 from K and Gm.

With Gm and the resistor unit fixed, each count of degeneration units gives one x, so x follows from Gm: at the design's own 260.6 uS one unit a side gives x = 1.84, and two are out of reach. Where you give `--x`, the design's x at tt must lie within 2 % of it, or the design is refused with the x that the whole units give (`--x 1.5` gets "whole degeneration units give x 1.84 with 1 unit a side"). The predicted x at tt lies within 0.4 % of the check bench, and one unit more or less moves x by far more than 2 %. Without `--x`, x is the design's own (2.05 at `--gm 270u`).

It then predicts each corner from the tables, with every device at its own node voltages: Gm through the mirror's gain, k with the design's R5 at the corner's resistor, the supply current (three reference branches, tail, follower and the current out of Z), the input-referred noise at 1 MHz from the noise study's model with the tables' noise columns, the phase of Gm at 1.59 MHz (the pair's gate-source lag and the mirror path), the capacitance at VP, x, and the least Vds over Vdsat of every transconductor device over the swing. A single finger wider than 20 um is read at 20 um.

The margins over Vdsat are found at VP = VCM + 0.3 V and 0.2 V either side, with VN held, as the check bench sweeps it. At each point the tail's split between the sides is solved by Newton steps on the VP side's gate loop, the tail node follows the VN side, and node a follows the VN side's current through the mirror and the follower. Vdsat is the tables' `vdsat` column at each device's own Vgs, Vds and Vsb.

The report begins with the design's own figures at tt, as predicted, and the Gm you asked for:

```
illquad vdba: at tt Gm 260.1 uS for 260.6 uS asked, pair gm/ID 11.01, x 1.84, mirror drop 0.274 V
```

For the design's own targets illquad gives:

| Part | illquad | Hand-sized (attempt 5) |
|---|---|---|
| pair W / L / fingers (um) | 17 / 2 / 2 | 18 / 2 / 2 |
| degeneration, each side | 1 unit | 1 unit |
| tail W / fingers | 480 / 60 | 480 / 60 |
| R_B | 11 units | 11 units |
| mirror W / L / fingers, degeneration | 160 / 0.5 / 8, 2 units | the same |
| follower W / L | 21 / 0.5 | 20 / 0.5 |
| follower sink W | 16 | 16 |
| R5 | 3 units | 3 units |

`xschem/vdba.params` is the file that `bin/illquad params` writes, and `make test` fails if they differ. On it, `signoff run signoff/vdba.toml` ends in SIGNOFF PASS and meets every row that the hand-sized block met (figures in the datasheet, section Results).

## Checks of a design

Each corner is checked as soon as it is predicted, and the first figure that fails refuses the design with one line that names the figure and the corner. Nothing is written.

| Check | Refused when | `bin/illquad vdba` with | Message |
|---|---|---|---|
| operating point | the reference, tail, pair side, follower or supply current is not a finite number above zero | `--mirror-drop 5` | the supply current at tt is −232.9 uA: the operating point is not physical |
| saturation | a device's Vds falls below its Vdsat anywhere on the 0.2 V swing at VP | `--mirror-drop 0.6` | xm2a, the pair's VN side, leaves saturation at tt over the 0.2 V swing at VP: Vds − Vdsat comes to −99.4 mV |
| k row | k leaves the k row of the vdba specification (1.50 to 1.675, read from `signoff/vdba.limits.toml`) | `--gm 270u --supply-budget 300u` | k 1.6823 at ss_cold is outside the k row of the specification, 1.50 to 1.675 |
| supply budget | the supply current at the corner that draws most is over `--supply-budget` | `--supply-budget 150u` | Gm 260.6 uS draws 213.1 uA at ff_hot, over the supply budget of 150.0 uA |

The R_B trials of the sizing skip a count whose operating point is not physical. On a copy whose params were written for `--mirror-drop 0.6` by the sizing alone (`illquad::vdba::size` and `illquad::vdba::params_text`, which do not judge the corners), the benches confirm the refusal: the VN side is 200 mV out of saturation at tt, and k falls to 1.486 at tt and 0.749 at tt_hot (`signoff sim signoff/vdba_check.toml check --schematic` and `signoff sim signoff/vdba.toml gm --schematic` on the copy). Note that the margin of the mirror's input is predicted up to 26 mV high at the 125 C corners, so a design predicted within that of the edge can leave saturation on the bench.

## Predictions against the schematic benches

`tests/test_vdba_sizing.tcl` sizes three sets of targets (`tests/cases/vdba_sizing/targets.txt`), and runs each one on the schematic at every corner with the gm bench (`signoff sim signoff/vdba.toml gm --schematic --samples 0`) and the check bench (`signoff sim signoff/vdba_check.toml check --schematic --samples 0`). The own set runs in the project. For the second and third the test copies the project under `build/tests/vdba_sizing/`, writes the copy's `xschem/vdba.params` with `bin/illquad params --out` and runs `make netlist` and both benches there. The whole test takes 4 min 54 s on two cores (`time taskset -c 0,1 tclsh tests/test_vdba_sizing.tcl`), 2 min 45 s more than the 2 min 9 s it took with the own set alone and without the new cases.

| Set | Options | What differs from the own design |
|---|---|---|
| own | none | |
| second | `--pair-gm-id 12.5 --follower-length 1` | pair W 20 um, R_B 12 units, mirror 140 um in 7 fingers, follower W 29 um at L 1 um |
| third | `--mirror-drop 0.25 --mirror-length 1` | mirror 280 um in 14 fingers at L 1 um, its drop met by the same 2 units |

Each prediction is held to about 1.5 to 2 times the worst error of the three sets at any corner, and no tolerance is wider than before. The errors are systematic (the noise is 1.0 % to 1.6 % low at every corner of every set, and most margins are high at the 125 C corners), so a fault of the model that moves a figure by more than its tolerance shows. From `make test`:

| Figure | own | second | third | Tolerance |
|---|---|---|---|---|
| k | −0.27 % to +1.16 % | −0.37 % to +1.11 % | +0.11 % to +1.23 % | 2 % |
| Gm | −0.27 % to +1.15 % | −0.37 % to +1.11 % | +0.11 % to +1.23 % | 2 % |
| supply | −3.22 % to +2.22 % | −3.41 % to +2.06 % | −3.42 % to +2.25 % | 5 % |
| noise | −1.63 % to −1.05 % | −1.48 % to −0.97 % | −1.37 % to −0.97 % | 2.5 % |
| phase (deg) | −0.094 to −0.050 | −0.073 to −0.033 | −0.121 to −0.072 | 0.2 |
| Cin | +1.49 % to +6.18 % | +2.22 % to +6.05 % | +1.52 % to +6.20 % | 10 % |
| x | −1.64 % to +1.60 % | −1.87 % to +1.61 % | −1.67 % to +1.56 % | 3 % |
| margin xm1a, the pair's VP side (mV) | −1.1 to +1.5 | −1.1 to +1.2 | −1.1 to +1.5 | 3 |
| margin xm2a, the pair's VN side (mV) | −4.0 to +20.5 | −4.2 to +17.9 | −2.9 to +20.1 | 35 |
| margin xmk, the tail (mV) | −5.4 to +13.6 | −4.8 to +11.8 | −5.4 to +13.7 | 25 |
| margin xmp1, the mirror's input (mV) | −1.0 to +19.9 | −1.2 to +26.4 | −0.9 to +7.2 | 40 |
| margin xmp2, the mirror's output (mV) | −5.5 to +17.2 | −4.8 to +15.4 | −6.2 to +16.4 | 30 |
| margin xmf, the follower (mV) | −15.6 to +7.2 | −14.4 to +6.9 | −14.3 to +6.6 | 25 |
| margin xmfs, the follower's sink (mV) | −7.6 to +18.6 | −6.9 to +16.7 | −7.0 to +17.6 | 30 |

The supply keeps its 5 % (1.46 times its worst error) and the phase its 0.2 deg. For the own set, corner by corner:

| Figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Gm, predicted (uS) | 260.10 | 269.93 | 242.45 | 242.56 | 218.84 | 307.70 | 274.57 |
| Gm, gm bench (uS) | 258.88 | 267.65 | 242.61 | 241.18 | 219.44 | 304.19 | 274.11 |
| supply, predicted (uA) | 147.84 | 123.16 | 181.71 | 108.54 | 160.14 | 144.45 | 213.07 |
| supply, gm bench (uA) | 149.12 | 122.04 | 186.12 | 108.89 | 165.47 | 141.31 | 216.15 |
| noise, predicted (nV/√Hz) | 19.25 | 16.84 | 22.73 | 17.45 | 23.59 | 16.16 | 21.77 |
| noise, gm bench (nV/√Hz) | 19.48 | 17.04 | 23.04 | 17.63 | 23.86 | 16.38 | 22.13 |
| phase, predicted (deg) | −0.529 | −0.513 | −0.566 | −0.580 | −0.637 | −0.443 | −0.490 |
| phase, gm bench (deg) | −0.460 | −0.455 | −0.472 | −0.530 | −0.546 | −0.382 | −0.398 |
| x, predicted | 1.842 | 1.904 | 1.780 | 1.983 | 1.873 | 1.808 | 1.666 |
| x, check bench | 1.846 | 1.889 | 1.800 | 1.982 | 1.904 | 1.779 | 1.675 |
| least margin of xm1a, predicted (mV) | 111.5 | 165.9 | 42.5 | 178.7 | 54.7 | 154.0 | 31.7 |
| least margin of xm1a, check bench (mV) | 111.1 | 164.8 | 43.1 | 178.0 | 55.7 | 152.5 | 31.7 |
| least margin of xmp1, predicted (mV) | 226.7 | 314.8 | 100.5 | 313.7 | 99.3 | 316.1 | 101.2 |
| least margin of xmp1, check bench (mV) | 220.8 | 313.8 | 82.9 | 314.8 | 84.8 | 313.1 | 81.3 |

Every figure is within its tolerance at every corner. The sizing does not see extraction. After it, the block gives 258.4 uS at tt (`signoff run signoff/vdba.toml`, in the datasheet's section Results), which is 0.65 % below the 260.10 uS predicted here and 0.19 % below the 258.88 uS of the gm bench on the schematic, and the capacitance at VP rises from 0.124 pF to 0.150 pF with the wiring.

The test also checks the sizing against its own targets at tt on the benches. The mirror's drop must lie within half a unit of the asked drop, as the count of units is the nearest whole one (0.2794 V for 0.28 V, 0.2559 V for 0.28 V and 0.2778 V for 0.25 V in the three sets). Gm must lie within half an R_B unit (Gm goes as 1/R_B) and the 2 % of its prediction of the asked Gm (258.88, 260.74 and 259.49 uS for 260.6 uS).

The phase model's error grows with the pair's gate capacitance. A fourth set, run by hand on a copy (`bin/illquad params --mirror-drop 0.25 --pair-length 4 --pair-gm-id 11.5 --out`, then `make netlist` and `signoff sim signoff/vdba.toml gm --schematic` there), gives a pair of 36 um at L 4 um, and the phase error reaches −0.264 deg at ss_hot and the Cin error +9.9 % at ff_cold. That design misses the phase and input capacitance rows by itself (−1.29 deg and 0.53 pF on the bench), so it is not a set of the test.

## Faults of the sizing

Four faults of `lib/illquad/vdba.tcl` were each applied by hand to a scratch copy of the project, and `tclsh tests/test_vdba_sizing.tcl` was run there. None is kept as a patch.

| Fault | What it changes | Caught by |
|---|---|---|
| the core level of the sizing 0.1 V high | follower 28 um for 29 um in the second set, and 23 um for 24 um at `--gm 270u` | nothing: every figure of the three sets moves by under 0.03 % or 0.002 deg (`illquad:miss:sizing_core_level`) |
| mirror units truncated, not rounded | 1 unit for 2 in the third set, whose predicted noise at tt rises from 19.20 to 20.71 nV/√Hz and still lies within 1 % of its bench | the third set's mirror drop, 0.1397 V for 0.25 V asked, 0.110 V off against half a unit of 0.070 V; and two messages of the bad input (`--mirror-drop 0.6` now fails at xmfs, `--gm 270u` gives k 1.6835) |
| 237.15 for 273.15 in the Kelvin offset of the predictions | every predicted noise 5 % to 7 % low | the noise tolerance of 2.5 % in all three sets, worst −7.31 % at ss_cold |
| one mirror gate for two in the phase model | −0.526 deg for −0.529 deg at tt, the phase errors of the sets moving by at most 0.021 deg | nothing: the worst phase error becomes −0.100 deg against 0.2 deg (`illquad:miss:phase_mirror_gates`) |

A follower 1 um narrower moves no figure of either bench by more than 0.03 %, and the mirror gates' share of the phase is well under the phase model's own error of about 0.1 deg, so neither fault shows against the benches.

## Bad input

Each of these is refused with one line on stderr and exit status 2, and nothing is written (`tests/cases/vdba_sizing/bad_input.txt`). Lines of progress may come before it on stdout.

| Input | Message |
|---|---|
| `--gm 500u` | out of reach with the degeneration units |
| `--pair-gm-id 40` or `0.5` | above the table's peak, or below its least gm/ID |
| `--pair-gm-id 1` | fingers narrower than the tables' 8 um |
| `--pair-length 0.1` | below the kit's least length of 0.15 um |
| `--mirror-length 0.7` | not a length of the tables |
| `--supply-budget 150u` | over the supply budget, at the corner that draws most |
| `--mirror-drop 5`, `--mirror-drop 0.6`, `--gm 270u --supply-budget 300u` | the figure and the corner, as in the section Checks of a design |
| `--x 1.5` | not in reach, with the x that the whole units give |
| `--gm 0`, `--gm 260x`, an unknown option, an `--out` folder that does not exist | named in the message |

A damaged cache of the resistor unit (a negative, NaN or garbled `unit_ohm`, or no such line in `build/tables/resistor/CORNER/run.log`) is refused the same way, with a message that names the file and the command that clears it (`rm -r build/tables/resistor/CORNER`), after which the next run rebuilds it. A truncated table is refused with the command that rebuilds it, and the test runs that command (`bin/illquad lut --device nfet_01v8 --corner tt`, with `--jobs 2`) on a copy and finds the table rebuilt byte for byte. A missing or garbled `signoff/vdba.limits.toml`, or one without a k row, stops the run with exit status 1.

## Sizing the TIA

`bin/illquad tia` sizes the transimpedance stage of the low-pass filter, the cell `tia`, from the same gm/ID tables and writes `xschem/tia.params`, whose first line names the command that wrote it. It predicts the stage's figures at the seven corners of the low-pass specification and refuses a design that leaves its own targets, with one line on stderr and exit status 2, as `bin/illquad vdba` does. The run takes about 60 s and prints a line as each step of the sizing and each corner is done (`tia: tail of 12 units, 17.9 s`).

The stage holds Z at VCM so that W = VCM − Iz·R5. It is a two-stage Miller opamp. An nfet pair (M1 with its gate on Z, M2 on VCM) drives a pfet mirror degenerated by resistor units, and its output g drives the output nfet MN. The output pfet MP is driven from g through MAB, the nfet half of a floating class AB pair: a pfet control device would need its gate below VSS at ss −40 C, so it is not drawn. MAB carries about 0.2 µA from MCP, because its current steps the first stage's current when MP turns off. The quiescent current is set by the translinear loop Vgs(MN) + Vgs(MAB) = Vgs(MSL) + Vgs(MSU), where MSL is a replica of MN and MSU a copy of MAB fed from MSP. The Miller capacitor CC with its zero resistor RZ runs from W to g, CG holds MP's gate to VDD, and R5 (`r5_units` units of the vdba's resistor, from `xschem/vdba.params`) with its capacitor CF runs from W to Z. The tail MT copies the vdba's bias diode (W 8 µm, L 1 µm) from BN, and MCP, MSP and MCN copy the reference's lines, so the stage's currents follow the vdba's constant-gm reference.

| Pin | Direction | Description |
|---|---|---|
| VCM | input | the pair's + input |
| Z | inout | the pair's − input, R5 and CF, the vdba's z |
| W | output | the output stage, the other end of R5 and CF |
| BN, BP | input | the vdba's nfet and pfet bias lines |
| VDD, VSS | supply | |

### Targets

| Option | Meaning | Default |
|---|---|---|
| `--noise-share` | the TIA's share of the filter's noise row at 125 C (Vrms) | 85u |
| `--pair-gm-id` | gm/ID of the pair at tt | 23 |
| `--pair-length` | the pair's length (µm), one of the tables' lengths | 1 |
| `--load-drop` | drop across the mirror's degeneration (V), met by the nearest whole count of units | 0.11 |
| `--out-n-gm-id`, `--out-p-gm-id` | gm/ID of MN and MP at the peak current | 18.5, 14.5 |
| `--phase-margin` | the least predicted phase margin of the bench's loop at any corner (deg) | 66 |
| `--supply-budget` | the most supply current at any corner (A) | 61.5u |
| `--out` | the params file | `xschem/tia.params` |

The filter's noise row is 200 µVrms, and the design gives the TIA 85 µVrms of it at 125 C, where thermal noise is highest. A share of 41 µVrms would need about 8 nV/√Hz, four times the first stage's current, which the supply row does not leave. The rest of the row goes to the vdba, R5, R1, R2 and the level shift. On a stand-in of the filter at ss_hot (described below), each nV/√Hz at the TIA's input at 1 MHz gave 4.15 to 4.38 µVrms at VOUT from 1 kHz to 10 MHz over the designs tried, so the sizing takes 4.38 and holds the input noise to 19.4 nV/√Hz at tt_hot, ss_hot and ff_hot. R5's own noise is a line of the budget of its own and is not part of this figure. The supply budget is the 61.5 µA that the whole-filter probe's TIA draws at ff_hot, because the filter's supply row is already missed by about 20 µA.

### The sizing

1. The tail takes the fewest units of the bias diode whose first stage meets the noise share at every 125 C corner. For each count, the pair's width follows from its gm/ID at tt in fingers of at most 20 µm, the mirror's width from gm/ID 13 at L 0.5 µm, and its degeneration from the load drop.
2. MN and MP carry the peak current at their gm/ID at the bottom of the swing (W at 0.58 V): 0.32 V into R5 of the lowest corner (5.53 kΩ at ff_hot) and 0.32 V at 100 kHz into the 2 pF load and C4, 60.3 µA. MN takes fingers of 8 µm, MP fingers of at most 20 µm, both at L 0.15 µm.
3. MAB's fingers and MSL's width (in steps of 0.1 µm from 8 µm) set the quiescent current: the fewest fingers, and the narrowest MSL, whose supply current is within the budget at every corner.
4. CF is the largest square of whole µm whose pole with R5 stays above 50 MHz at every corner (56.2 MHz at ss_hot for 13 µm).
5. CC is the smallest square of whole µm, and RZ the count of units from 1 to 12 that lets it be smallest, that holds the phase margin at every corner.

The prediction reads every device at its own node voltages from the tables: the tail at the tail node, the pair and the mirror at their drains, MN, MP and the translinear loop at the quiescent point. MAB's source g sits near 0.64 V at ss_cold, above the tables' Vsb grid of 0.6 V, so its Vgs is carried on linearly from the grid's last two Vsb points. The noise at 1 MHz is that of the pair and the mirror's devices and resistors, from the tables' noise columns. The loop gain and the transimpedance come from a small-signal model of ten nodes, whose loop is broken at M1's gate as Tian's probe breaks it. Two kinds of figure are not in the tables, so each is read from ngspice once per corner and cached under `build/tables`, as the resistor unit is: the currents of MCP, MSP and MCN, whose fingers are narrower than the tables' 8 µm (`build/tables/narrow`), and the gate-drain capacitance per µm of each length (`build/tables/overlap`), which M1's gain to node a multiplies by about three. A damaged cache is refused with the command that clears it.

### Predictions against the bench

`benches/tia.sp` runs the stage on the schematic with an ideal current into Z, 2 pF at W, and 10 pF into 5 kΩ for C4 and node A, and `benches/tia.tcl` runs it with Tian's probe on the same load (`benches/tia_loop.sp`, the loop broken at M1's gate). The bench gives the stage's own supply current, the input-referred noise at 1 MHz with R5's share taken out, the lag of Vw/Iz at 1.59 MHz, the loop's unity-gain frequency and phase margin, and the THD of W at 100 kHz with 0.32 V of swing. `tests/test_tia_sizing.tcl` runs it at every corner with the kit's models as the tables read them, and compares. From `tclsh tests/test_tia_sizing.tcl`, which takes 4 min 56 s on two cores (`time taskset -c 0,1 tclsh tests/test_tia_sizing.tcl`):

| Figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | Tolerance |
|---|---|---|---|---|---|---|---|---|
| supply, predicted (µA) | 38.04 | 30.78 | 48.30 | 26.50 | 40.15 | 36.79 | 61.45 | 5 % |
| supply, bench (µA) | 38.31 | 30.48 | 49.47 | 26.75 | 41.64 | 35.78 | 62.31 | |
| noise, predicted (nV/√Hz) | 15.45 | 13.60 | 18.18 | 14.18 | 19.03 | 12.93 | 17.19 | 8 % |
| noise, bench (nV/√Hz) | 15.63 | 13.85 | 18.57 | 14.37 | 19.16 | 13.24 | 18.23 | |
| lag at 1.59 MHz, predicted (deg) | −6.095 | −6.438 | −6.800 | −8.264 | −8.909 | −4.973 | −5.585 | 0.5 deg |
| lag at 1.59 MHz, bench (deg) | −6.093 | −6.565 | −6.739 | −8.211 | −8.611 | −5.190 | −5.531 | |
| unity-gain frequency, predicted (MHz) | 28.07 | 22.79 | 29.81 | 17.96 | 19.12 | 27.99 | 43.12 | 18 % |
| unity-gain frequency, bench (MHz) | 30.12 | 23.49 | 32.31 | 19.59 | 21.71 | 27.65 | 45.42 | |
| phase margin, predicted (deg) | 71.80 | 72.78 | 74.13 | 77.96 | 80.46 | 67.37 | 69.95 | 8 deg |
| phase margin, bench (deg) | 66.65 | 70.61 | 61.05 | 75.76 | 72.93 | 65.49 | 50.15 | |
| THD of W, bench (dB) | −48.83 | −47.05 | −47.37 | −45.78 | −46.36 | −49.43 | −49.02 | |

Each tolerance is about 1.4 to 1.7 times the worst error: supply −3.58 % at ss_hot, noise −5.73 % at ff_hot, lag −0.298 deg at ss_hot, unity-gain frequency −11.9 % at ss_hot, and the phase margin 5.2 deg at tt and at most 2.2 deg at the cold corners. The phase margin misses at tt_hot (13.1 deg) and ff_hot (19.8 deg), and is listed on `signoff/pending` as `illquad:miss:predict_tia_margin`. At ff_hot the model's loop gain agrees with the bench within 0.6 dB and 2.1 deg up to 10 MHz, and above it the bench lags by a phase that grows with frequency (10.5 deg at 31.6 MHz, 22.8 deg at 56.2 MHz), like a pole near 150 MHz that the model does not hold. It is none of the model's capacitances, since doubling any one of them moves the predicted margin at ff_hot by at most 7.9 deg (CF), and it does not come from MP's path: with MP's gate held to VDD by a capacitor of 400 µm a side, the bench's margin at ff_hot moves from 50.15 deg to 50.99 deg. This is why the design asks 66 deg of the model: the bench then keeps 50.2 deg at ff_hot, and the filter's loop 60.7 deg (below).

The lag of Vw/Iz, which the filter's f0 prediction needs, is `illquad::tia::predict SIZES CORNER`, whose figure `lag_deg` is within 0.3 deg of the bench at every corner. SIZES is the params file as a dict; an optional third argument gives another load than the bench's.

### The loop in the filter

The TIA's loop in the filter also closes through C4, node A, R2 and the vdba, so its margin is a row of the filter's schematic checks, `tia_loop_margin` in `signoff/biquad_lp_check.toml`: at least 60 deg at every corner, as the vdba's mirror loop, so that the transimpedance does not peak over corners and parasitics. Tian's probe (`benches/loop.tcl` on `benches/biquad_lp_loop.sp`) breaks Z between M1's gate and the rest, that is R5, CF and the vdba's z. The probe reads the voltage on its driver side, because Z is a port of `tia` and has no name inside the instance. You run it with `signoff sim signoff/biquad_lp_check.toml loop --schematic` once `netlist/biquad_lp.spice` exists.

Until then, it was run on a stand-in of the filter under `build/` that is not part of the project: the signed-off vdba with its SP and SN pins and the lead of 46.9 µm from SP to SN, this `tia`, R1 and R2 of five units, C3 and C4 of four units of 35.2 µm, and an ideal level shift of 30 µA with an ideal n-input reference. The loop's rows come from `signoff sim` on a copy of `signoff/biquad_lp_check.toml` that names the stand-in, and the rest from an ngspice deck of the stand-in whose measurements are those of the whole-filter probe's deck, with illquad's model header at each corner:

| Figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| TIA loop margin (deg) | 78.0 | 87.1 | 70.7 | 89.5 | 83.0 | 85.2 | 60.7 |
| unity-gain frequency (MHz) | 28.8 | 21.2 | 31.1 | 18.8 | 21.2 | 23.4 | 43.4 |
| f0_ratio | 0.987 | 0.969 | 0.980 | 0.977 | 0.979 | 0.957 | 0.973 |
| Q | 0.707 | 0.732 | 0.678 | 0.742 | 0.704 | 0.724 | 0.649 |
| THD (dB) | −43.6 | −41.0 | −43.6 | −39.8 | −39.7 | −42.3 | −47.2 |
| the TIA's noise at VOUT (µVrms) | 69.2 | 61.4 | 78.4 | 61.2 | 79.6 | 60.9 | 75.7 |

The stand-in's f0_ratio, Q and THD are those of a filter without the real level shift and reference, and its noise leaves out their share, so they compare TIAs rather than sign off the filter. With the whole-filter probe's TIA in place of this one, the same stand-in gives f0_ratio 0.958 to 0.986 and THD −40.3 dB at ss_cold and −40.4 dB at ss_hot (tt, ss_cold, ss_hot, ff_cold and ff_hot run), so this TIA keeps f0 and Q where the lead was set, and is 0.5 dB to 0.7 dB worse in THD at the ss corners.

## Not built

- Gm from the noise and supply budgets: you give Gm with `--gm`, and the supply budget only refuses a design. With the resistor unit fixed, K = Gm·R5 of whole units leaves one Gm in reach: R5 of 2 units needs 390.9 uS, out of reach with one degeneration unit a side, and 4 units needs 195.4 uS, whose pair fingers would be 4.5 um, under the tables' 8 um. Choosing Gm from the budgets needs the resistor unit and every width to scale with Gm, as in the datasheet's section Supply and Gm; that is not built. The stretch budgets of the specification (20 nV/√Hz and 150 uA) cannot both be met by this topology at any Gm.
- Gm and the TIA sized together: the TIA takes the vdba block as it is, and its phase margin is held on the bench's load, not on the filter's, which `bin/illquad tia` does not model.
