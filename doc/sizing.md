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
| `--x` | degeneration factor x = (gm + gmbs)·Rd/2 | 1.85 |
| `--mirror-drop` | drop across the mirror's degeneration (V) | 0.28 |
| `--pair-length`, `--mirror-length`, `--follower-length` | lengths (um), each one of the tables' lengths | 2, 0.5, 0.5 |
| `--supply-budget` | the most supply current at any corner (A) | 220u, the supply row of the specification |

The tables take 2 min 43 s on eight cores (`time make tables JOBS=8`, 9 min 4 s of processor time) and 5 min 4 s on two (`time taskset -c 0,1 bin/illquad lut --jobs 2`). The sizing reads them and takes about 20 s.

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

A point outside the grid, a gm/ID above the peak or below the least of the curve, a truncated or garbled table, a table of another kit (the tests name the made-up kit nokit) and a missing column are each refused with a message that names them.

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
4. The mirror's degeneration units from its drop, and its fingers of 20 um from its gm/ID.
5. The follower's width from its gm/ID at its own Vds and Vsb, biased by a sink of two reference units.
6. R5 from K and Gm.

It then predicts each corner from the tables, with every device at its own node voltages: Gm through the mirror's gain, k with the design's R5 at the corner's resistor, the supply current (three reference branches, tail, follower and the current out of Z), the input-referred noise at 1 MHz from the noise study's model with the tables' noise columns, the phase of Gm at 1.59 MHz (the pair's gate-source lag and the mirror path) and the capacitance at VP. A single finger wider than 20 um is read at 20 um.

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

## Predictions against the gm bench

`tests/test_vdba_sizing.tcl` runs `bin/illquad vdba --out` and the gm bench on the schematic (`signoff sim signoff/vdba.toml gm --schematic`) and compares them at every corner. From `make test`:

| Figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | Tolerance |
|---|---|---|---|---|---|---|---|---|
| Gm, predicted (uS) | 260.10 | 269.93 | 242.45 | 242.56 | 218.84 | 307.70 | 274.57 | |
| Gm, gm bench (uS) | 258.88 | 267.65 | 242.61 | 241.18 | 219.44 | 304.19 | 274.11 | |
| Gm error | +0.47 % | +0.85 % | −0.07 % | +0.57 % | −0.27 % | +1.15 % | +0.17 % | 3 % |
| k error | +0.47 % | +0.85 % | −0.06 % | +0.58 % | −0.27 % | +1.16 % | +0.17 % | 2 % |
| supply, predicted (uA) | 147.84 | 123.16 | 181.71 | 108.54 | 160.14 | 144.45 | 213.07 | |
| supply, gm bench (uA) | 149.12 | 122.04 | 186.12 | 108.89 | 165.47 | 141.31 | 216.15 | |
| supply error | −0.86 % | +0.92 % | −2.37 % | −0.32 % | −3.22 % | +2.22 % | −1.43 % | 5 % |
| noise, predicted (nV/√Hz) | 19.25 | 16.84 | 22.73 | 17.45 | 23.59 | 16.16 | 21.77 | |
| noise, gm bench (nV/√Hz) | 19.48 | 17.04 | 23.04 | 17.63 | 23.86 | 16.38 | 22.13 | |
| noise error | −1.22 % | −1.18 % | −1.33 % | −1.05 % | −1.13 % | −1.36 % | −1.63 % | 15 % |
| phase, predicted (deg) | −0.529 | −0.513 | −0.566 | −0.580 | −0.637 | −0.443 | −0.490 | |
| phase, gm bench (deg) | −0.460 | −0.455 | −0.472 | −0.530 | −0.546 | −0.382 | −0.398 | |
| phase error (deg) | −0.070 | −0.058 | −0.094 | −0.050 | −0.091 | −0.061 | −0.092 | 0.2 |
| Cin error | +4.78 % | +4.63 % | +2.64 % | +3.50 % | +1.49 % | +6.18 % | +3.98 % | 10 % (the project's own) |

Every figure is within its tolerance at every corner. The sizing does not see extraction. After it, the block gives 258.4 uS at tt (`signoff run signoff/vdba.toml`, in the datasheet's section Results), which is 0.65 % below the 260.10 uS predicted here and 0.19 % below the 258.88 uS of the gm bench on the schematic, and the capacitance at VP rises from 0.124 pF to 0.150 pF with the wiring.

## Bad input

Each of these is refused with one line on stderr and exit status 2, and nothing is written (`tests/cases/vdba_sizing/bad_input.txt`):

| Input | Message |
|---|---|
| `--gm 500u` | out of reach with the degeneration units |
| `--pair-gm-id 40` or `0.5` | above the table's peak, or below its least gm/ID |
| `--pair-gm-id 1` | fingers narrower than the tables' 8 um |
| `--pair-length 0.1` | below the kit's least length of 0.15 um |
| `--mirror-length 0.7` | not a length of the tables |
| `--supply-budget 150u` | over the supply budget, at the corner that draws most |
| `--gm 0`, `--gm 260x`, an unknown option, an `--out` folder that does not exist | named in the message |

## Not built

- Gm chosen from the block's own noise and supply budgets (the stretch rows `noise_budget` and `supply_budget` of the datasheet's section Results). You give Gm with `--gm`, and `--supply-budget` only refuses a design. With the resistor unit fixed, K = Gm·R5 of whole units leaves one Gm in reach: R5 of 2 units needs 390.9 uS, out of reach with one degeneration unit a side, and 4 units needs 195.4 uS, whose pair fingers would be 4.5 um, under the tables' 8 um. Choosing Gm from the budgets needs the resistor unit and every width to scale with Gm, as in the datasheet's section Supply and Gm; that is not built. The two stretch rows (20 nV/√Hz and 150 uA) cannot both be met by this topology at any Gm, because the noise power falls only as 1/Gm while the supply current grows as Gm (`bash study/scale.sh 1 0.8`, in the datasheet's section Supply and Gm).
- The TIA, the buffer of the filter, is sized when it is built (`illquad:device_sizing` on `signoff/pending`).
