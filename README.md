# illquad

illquad sizes a continuous-time biquad built around one voltage differencing buffered amplifier (VDBA) and its constant-gm bias, and carries the SKY130 blocks that prove the sizing after extraction, over corners and mismatch. The filter topology is that of the reference paper, Single VDBA based Multifunction Filter (section 2). The first block is `vdba`, the transconductor with its constant-gm reference (see its datasheet, [vdba: transconductor and constant-gm reference](doc/vdba.md)). The block brings out the sources of its pair's two sides, SP and SN, for the phase-lead capacitor of the low-pass filter. The sizing tool `bin/illquad` returns the filter's passives, K and gm, sweeps gm/ID tables of the kit's nfet and pfet at every corner, and sizes the vdba block from them and writes its `xschem/vdba.params` (see [Sizing the vdba block from gm/ID tables](doc/sizing.md)). The low-pass biquad `biquad_lp` is drawn on the schematic with its TIA, level shift and n-input reference, and runs every bench of its specification there (see [biquad_lp: low-pass Butterworth biquad](doc/biquad_lp.md)); its layout is not drawn yet, so it is not signed off. `bin/illquad tia` sizes its TIA from the same tables, and `bin/illquad lp` predicts its f0_ratio, Q and gain at every corner. The paper's equations are derived again by a sympy test, and the entries that disagree are listed in [Errata of the reference paper](doc/errata.md).

## Commands

| Command | What it does |
|---|---|
| `make signoff` | the main job: exports every netlist from its xschem schematic, builds every layout with Magic from its Tcl script, and runs `signoff run` on each configuration in `signoff/` |
| `make test` | builds the gm/ID tables if they are missing (`make tables`), runs the project's tests and ends with a line `N passed, N failed` |

Other targets are `make tables` (the gm/ID tables under build/tables, `JOBS=N` ngspice runs at a time; 5 min 4 s on two cores), `make netlist`, `make layout`, `make check-guard` (the guard-ring and common-centroid rules of the input pair on the built GDS), `make check-schematic` (the phase margin of the transconductor's mirror loop and each device's saturation margin over the swing, and the low-pass filter's TIA loop margin and generator power-up, on the schematic at every corner), `make long` (the long form of the benches, with 300 mismatch samples of the vdba's k and of the low-pass filter's Q) and `make crossings` (the crossings of the specification's ranges, outside CI). You run one attempt of the transconductor's noise study with `bash study/run_attempt.sh N`, and the vdba block scaled in supply against noise with `bash study/scale.sh S [S ...]` (see the datasheet's section Supply and Gm).

## Sizing a filter

To size the vdba block itself, see [Sizing the vdba block from gm/ID tables](doc/sizing.md): `bin/illquad vdba` prints its sizes and predicted figures at every corner, and `bin/illquad params` writes `xschem/vdba.params`.


You give `bin/illquad size` the response (`lp`, `hp` or `bp`), f0, Q and the gain in dB (the passband gain of LP and HP, the gain at f0 of BP), and it returns every component with its name in Table 2 of the paper, K, gm and the f0, Q and gain that the values give. Values take SPICE suffixes (10k, 10p, 1.59meg, 119u), so note that `1M` is 1 mHz. `bin/illquad size --help` prints the usage.

| Option | Meaning | Default |
|---|---|---|
| `--response` | lp, hp or bp | required |
| `--f0` | centre or corner frequency (Hz) | required |
| `--q` | quality factor | required |
| `--gain-db` | gain in dB | required |
| `--r` or `--c` | the equal resistor or the equal capacitor | `--c 10p` |
| `--gm` | transconductance of the VDBA (S) | the vdba block's Gm at tt after extraction, 258.4 uS, from `lib/illquad/vdba_block.tcl` |
| `--out` | JSON file of the same figures, written through tcllib's `json::write`; a missing folder is made | none |

Where the gain is within 0.01 dB of the equal-component gain of the asked Q (Table 4 of the paper, as corrected in [Errata of the reference paper](doc/errata.md)), you get the equal-component set. Otherwise illquad solves one ratio so that f0, Q and the gain are all met: C4/C3 with R1 = R2 for LP, R3/R4 with C1 = C2 for HP, and R1/R3 with R3 = R4 and C2 = C3 for BP, where K is also free. Where `--r` is given with a ratio, it is R1 = R2 (LP) or R3 (HP and BP); `--c` is C3 (LP) or both capacitors (HP and BP).

A gain below 0 dB (K below 1) limits Q. With R1 = R2 an LP filter reaches Q = 1/√(8(1 − K)) at most, and with R2/R1 free as well it reaches 1/(2√(1 − K)), which no ratio of this topology passes. Between the two, illquad solves both ratios (C4/C3 and R2/R1 for LP, R3/R4 and C1/C2 for HP), taking the second ratio that needs the least of the first, and `--r` is then R2 (LP) or R3 (HP) and `--c` is C3 (LP) or C2 (HP). Past the second limit it refuses, naming both forms and the Q that each reaches.

### Supported range

illquad sizes only what the kit and the vdba block can build, and refuses anything else with the range in the message:

| Quantity | Range | Reason |
|---|---|---|
| Every resistor, R5 included | 2.028 kΩ to 202.8 kΩ | 1 to 100 units of the block's res_high_po (1.41 µm × 7.6 µm, 2.028 kΩ at tt), one width for every resistor |
| Every capacitor | 5 pF to 20 pF | cap_mim_m3_1 arrays; below 5 pF the 0.15 pF that the block adds at VP moves f0 by more than 1.5 %, and above 20 pF two capacitors take half of the filter's area row |
| f0 with the block's gm | 39.24 kHz to 2.512 MHz | the largest R with the largest C, and the block's lag of −0.633° at 1.59 MHz (ss_hot, `signoff run signoff/vdba.toml`), which grows with f0 and reaches the −1.0° of its own phase row at 2.512 MHz |
| f0 with `--gm` | 39.24 kHz to 22.19 MHz | the passives alone, because illquad does not know the lag of another VDBA |

A ratio that takes a component out of its range is refused as well, so the range of Q at a given gain is narrower than the topology allows.

### Stability and the design as built

illquad refuses a design whose K reaches the limit where the filter loses its damping, after K is raised by the vdba block's rise of k from tt to its greatest corner (+1.84 % at ss_cold, `signoff run signoff/vdba.toml`) and then by the greatest of its 300 mismatch samples at tt (+2.48 %, 1.611 against 1.572, `make long` at commit 0c191a5, whose block is the one signed off today), +4.37 % in all. The limit is 3 for equal-component LP and HP and 5 for equal-component BP, and it depends on the ratio that illquad chooses: 1 + (1 + p)/m for LP and HP with first ratio m and second ratio p, and 3 + 2·R1/R3 for BP. So a BP design of ratio R1/R3 = 0.5 oscillates at K = 4, not 5.

The block's R5 is whole resistor units, so illquad prints the design as built beside the ideal one: R5 rounded to whole units of 2.028 kΩ, and the K, f0, Q and gain that it gives with the block's Gm at tt after extraction (or the `--gm` that you give). The stability check holds the design as built too. The other components are printed as given, because their layout is not fixed yet.

Bad input gets a one-line message on stderr and exit status 2, and nothing is written, also when standard output cannot be written. An existing `--out` file is replaced whole, through a temporary file beside it, and an `--out` that names a device or another special file is refused.

This run sizes the low-pass filter of the statement of work from a fresh clone:

```
$ bin/illquad size --response lp --f0 1.5915meg --q 0.7071 --gain-db 4.006 --r 10k --out build/lp.json
illquad size: lp, f0 1.5915 MHz, Q 0.7071, gain 4.006 dB
design: equal components, because the equal-component gain of Q 0.7071 is 4.0048 dB

| part   | ideal          | as built                       |
|--------|----------------|--------------------------------|
| R1     | 10 kOhm        | 10 kOhm                        |
| R2     | 10 kOhm        | 10 kOhm                        |
| C3     | 10 pF          | 10 pF                          |
| C4     | 10 pF          | 10 pF                          |
| R5     | 6.1369 kOhm    | 3 units, 6.085 kOhm            |
| K      | 1.5858         | 1.5723                         |
| gm     | 258.4 uS       | 258.4 uS, the vdba block at tt |
| f0     | 1.5915 MHz     | 1.5915 MHz                     |
| Q      | 0.7071         | 0.70042                        |
| gain   | 4.0048 dB      | 3.9306 dB                      |

Q moves by 1.12 % for 1 % of K.
As built, R5 is whole units of the vdba block's resistor (2.028 kOhm each at tt); the other parts are as given.
```

### Checks of the sizing

`make test` runs three checks of illquad that share no code with it.

| Check | What it compares | Tolerance | Result in `make test` |
|---|---|---|---|
| Paper sets (`benches/paper_sets.tcl`) | R and R5 of the nine sets of Tables 7 to 9, each sized with its own C and one gm of 119.04 uS | R 0.5 %, R5 2 % | 7 of 9 agree (R +0.10 % to +0.11 %, R5 −1.26 % to 0.00 %, `tclsh benches/paper_sets.tcl`); the Q0 = 10 and Q0 = 50 sets are refused by the stability check and listed on `signoff/pending` |
| sympy (`tests/illquad_sympy.py`) | f0, Q, gain and K = gm·R5 against the transfer function that `tests/derivation.py` derives, at the paper's sets, three two-ratio designs and 20 seeded points inside the supported range | 0.1 % | every sized design within 3e-7 % |
| Ideal-VDBA deck (`benches/ideal_filter.tcl`) | f0 and Q of an ngspice run of the filter around a voltage-controlled current source and a unity buffer, for the LP, HP and BP Butterworth sets and the BP set at Q = 10 | f0 1 %, Q 2 % | every set within 0.001 %; the BP set at Q = 10 runs from its hand-written JSON only, because illquad refuses it |

## Tools

You need the SKY130 kit (`sky130A` under `$PDK_ROOT`, which defaults to `/opt/pdk`), ngspice, xschem 3.4, Magic 8.3, Netgen, KLayout with its Python module (`$PYTHON_EXE`, which defaults to `/opt/eda/bin/python3`), tclsh 8.6 with tcllib, pytest and sympy, and the sign-off command `signoff`.

To install, run `bash .ci/run`. It installs the Debian packages (tcl, tcllib) and the PyPI packages (pytest, sympy) and checks that the tools are on the path, and then goes on as CI does: it builds the gm/ID tables, runs the tests, rebuilds every netlist and layout, and signs off both configurations, which took 1194 s on two cores (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, while other jobs shared the machine). The EDA tools and the kit themselves are not installed by it.

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at every corner of the specification and in mismatch samples, and holds each figure against the specification's table. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in [signoff/pending](signoff/pending), which holds every figure not yet met and every part of the statement of work not yet built, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | cell descriptions (`NAME.cell.tcl`), the device sizes (`vdba.params` written by `bin/illquad params`, `tia.params` written by `bin/illquad tia`, and the hand-written `level_shift.params` and `biquad_lp.params`), the schematics and symbols generated from them |
| netlist/ | SPICE netlists exported from the schematics by `make netlist` |
| layout/ | Magic Tcl scripts, one for each cell |
| bin/, lib/illquad/ | the `illquad` command and its Tcl package: filter sizing, gm/ID sweeps and lookup, vdba sizing |
| benches/ | ngspice decks and post scripts that signoff runs, and the checks of illquad against the paper and an ideal-VDBA deck |
| rules/ | the guard-ring and common-centroid rules |
| signoff/ | configurations, copies of the locked limits, the pending list |
| doc/ | datasheets, the noise study and the design review table |
| tests/ | tests, with the project's own inputs in tests/cases/, files taken from elsewhere in tests/fixtures/ and planted faults in tests/faults/ |
