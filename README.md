# illquad

illquad sizes a continuous-time biquad built around one voltage differencing buffered amplifier (VDBA) and its constant-gm bias, and carries the SKY130 blocks that prove the sizing after extraction, over corners and mismatch. The filter topology is that of the reference paper, Single VDBA based Multifunction Filter (section 2). The first block is `vdba`, the transconductor with its constant-gm reference (see its datasheet, [vdba: transconductor and constant-gm reference](doc/vdba.md)). The sizing tool `bin/illquad` returns the filter's passives, K and gm, sweeps gm/ID tables of the kit's nfet and pfet at every corner, and sizes the vdba block from them and writes its `xschem/vdba.params` (see [Sizing the vdba block from gm/ID tables](doc/sizing.md)). The low-pass biquad `biquad_lp` and its TIA are not built yet. The paper's equations are derived again by a sympy test, and the entries that disagree are listed in [Errata of the reference paper](doc/errata.md).

## Commands

| Command | What it does |
|---|---|
| `make signoff` | the main job: exports every netlist from its xschem schematic, builds every layout with Magic from its Tcl script, and runs `signoff run` on each configuration in `signoff/` |
| `make test` | builds the gm/ID tables if they are missing (`make tables`), runs the project's tests and ends with a line `N passed, N failed` |

Other targets are `make tables` (the gm/ID tables under build/tables, `JOBS=N` ngspice runs at a time; 5 min 4 s on two cores), `make netlist`, `make layout`, `make check-guard` (the guard-ring rule of the input pair on the built GDS), `make check-schematic` (the phase margin of the transconductor's mirror loop on the schematic at every corner), `make long` (the long form of the benches, with 300 mismatch samples) and `make crossings` (the crossings of the specification's ranges, outside CI). You run one attempt of the transconductor's noise study with `bash study/run_attempt.sh N`, and the vdba block scaled in supply against noise with `bash study/scale.sh S [S ...]` (see the datasheet's section Supply and Gm).

## Sizing a filter

To size the vdba block itself, see [Sizing the vdba block from gm/ID tables](doc/sizing.md): `bin/illquad vdba` prints its sizes and predicted figures at every corner, and `bin/illquad params` writes `xschem/vdba.params`.


You give `bin/illquad size` the response (`lp`, `hp` or `bp`), f0, Q and the gain in dB (the passband gain of LP and HP, the gain at f0 of BP), and it returns every component with its name in Table 2 of the paper, K, gm and the f0, Q and gain that the values give. Values take SPICE suffixes (10k, 10p, 1.59meg, 119u).

| Option | Meaning | Default |
|---|---|---|
| `--response` | lp, hp or bp | required |
| `--f0` | centre or corner frequency (Hz) | required |
| `--q` | quality factor | required |
| `--gain-db` | gain in dB | required |
| `--r` or `--c` | the equal resistor or the equal capacitor | `--c 10p` |
| `--gm` | transconductance of the VDBA (S) | the vdba block's Gm at tt after extraction, 258.4 uS, from `lib/illquad/vdba_block.tcl` |
| `--out` | JSON file of the same figures, written through tcllib's `json::write` | none |

Where the gain is within 0.01 dB of the equal-component gain of the asked Q (Table 4 of the paper, as corrected in [Errata of the reference paper](doc/errata.md)), you get the equal-component set. Otherwise illquad solves one ratio so that f0, Q and the gain are all met: C4/C3 with R1 = R2 for LP, R3/R4 with C1 = C2 for HP, and R1/R3 with R3 = R4 and C2 = C3 for BP, where K is also free. Where `--r` is given with a ratio, it is R1 = R2 (LP) or R3 (HP and BP); `--c` is C3 (LP) or both capacitors (HP and BP). illquad refuses a design whose K, raised by the vdba block's rise of k from tt to its greatest corner (+1.84 % at ss_cold), reaches the limit where the filter loses its damping (3 for equal-component LP and HP, 5 for BP). Bad input gets a one-line message on stderr and exit status 2, and nothing is written. An existing `--out` file is replaced whole, through a temporary file beside it.

This run sizes the low-pass filter of the statement of work:

```
$ bin/illquad size --response lp --f0 1.5915meg --q 0.7071 --gain-db 4.006 --r 10k --out build/lp.json
illquad size: lp, f0 1.5915 MHz, Q 0.7071, gain 4.006 dB
design: equal components, because the equal-component gain of Q 0.7071 is 4.0048 dB

| part   | value          |
|--------|----------------|
| R1     | 10 kOhm        |
| R2     | 10 kOhm        |
| C3     | 10 pF          |
| C4     | 10 pF          |
| R5     | 6.1369 kOhm    |
| K      | 1.5858         |
| gm     | 258.4 uS       |
| f0     | 1.5915 MHz     |
| Q      | 0.7071         |
| gain   | 4.0048 dB      |

Q moves by 1.12 % for 1 % of K.
```

### Checks of the sizing

`make test` runs three checks of illquad that share no code with it.

| Check | What it compares | Tolerance | Result in `make test` |
|---|---|---|---|
| Paper sets (`benches/paper_sets.tcl`) | R and R5 of the nine sets of Tables 7 to 9, each sized with its own C and gm = 119.04 uS | R 0.5 %, R5 2 % | 8 of 9 agree (R +0.10 % to +0.11 %, R5 −1.26 % to +1.58 %); the Q0 = 50 set is refused by the stability check and listed on `signoff/pending` |
| sympy (`tests/illquad_sympy.py`) | f0, Q, gain and K = gm·R5 against the transfer function that `tests/derivation.py` derives, at the paper's sets and ten seeded points | 0.1 % | every sized design within 3e-7 % |
| Ideal-VDBA deck (`benches/ideal_filter.tcl`) | f0 and Q of an ngspice run of the filter around a voltage-controlled current source and a unity buffer, for the LP, HP and BP Butterworth sets and the BP set at Q = 10 | f0 1 %, Q 2 % | every set within 0.001 % |

## Tools

You need the SKY130 kit (`sky130A` under `$PDK_ROOT`, which defaults to `/opt/pdk`), ngspice, xschem 3.4, Magic 8.3, Netgen, KLayout with its Python module (`$PYTHON_EXE`, which defaults to `/opt/eda/bin/python3`), tclsh 8.6 with tcllib, pytest and sympy, and the sign-off command `signoff`.

To install, run `bash .ci/run`. It installs the Debian packages (tcl, tcllib) and the PyPI packages (pytest, sympy) and checks that the tools are on the path, and then goes on as CI does: it builds the gm/ID tables, runs the tests, rebuilds every netlist and layout, and signs off both configurations, which took 578 s on two cores (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, while other jobs shared the machine). The EDA tools and the kit themselves are not installed by it.

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at every corner of the specification and in mismatch samples, and holds each figure against the specification's table. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in [signoff/pending](signoff/pending), which holds every figure not yet met and every part of the statement of work not yet built, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | cell descriptions (`NAME.cell.tcl`), the device sizes (`vdba.params`, written by `bin/illquad params`), the schematics and symbols generated from them |
| netlist/ | SPICE netlists exported from the schematics by `make netlist` |
| layout/ | Magic Tcl scripts, one for each cell |
| bin/, lib/illquad/ | the `illquad` command and its Tcl package: filter sizing, gm/ID sweeps and lookup, vdba sizing |
| benches/ | ngspice decks and post scripts that signoff runs, and the checks of illquad against the paper and an ideal-VDBA deck |
| rules/ | the guard-ring rule |
| signoff/ | configurations, copies of the locked limits, the pending list |
| doc/ | datasheets, the noise study and the design review table |
| tests/ | tests, with the project's own inputs in tests/cases/, files taken from elsewhere in tests/fixtures/ and planted faults in tests/faults/ |
