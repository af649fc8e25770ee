# illquad

illquad sizes a continuous-time biquad built around one voltage differencing buffered amplifier (VDBA) and its constant-gm bias, and carries the SKY130 blocks that prove the sizing after extraction, over corners and mismatch. The filter topology is that of the reference paper, Single VDBA based Multifunction Filter (section 2). The first block is `vdba`, the transconductor with its constant-gm reference (see [doc/vdba.md](doc/vdba.md)). The low-pass biquad `biquad_lp` and the Tcl sizing tool itself are not built yet. The paper's equations are derived again by a sympy test, and the entries that disagree are listed in [doc/errata.md](doc/errata.md).

## Commands

| Command | What it does |
|---|---|
| `make signoff` | the main job: exports every netlist from its xschem schematic, builds every layout with Magic from its Tcl script, and runs `signoff run` on each configuration in `signoff/` |
| `make test` | runs the project's tests and ends with a line `N passed, N failed` |

Other targets are `make netlist`, `make layout`, `make check-guard` (the guard-ring rule of the input pair on the built GDS), `make check-schematic` (the phase margin of the transconductor's mirror loop on the schematic at every corner), `make long` (the long form of the benches, with 300 mismatch samples) and `make crossings` (the crossings of the specification's ranges, outside CI). You run one attempt of the transconductor's noise study with `bash study/run_attempt.sh N`.

## Tools

You need the SKY130 kit (`sky130A` under `$PDK_ROOT`, which defaults to `/opt/pdk`), ngspice, xschem 3.4, Magic 8.3, Netgen, KLayout with its Python module (`$PYTHON_EXE`, which defaults to `/opt/eda/bin/python3`), tclsh 8.6 with tcllib, pytest and sympy, and the sign-off command `signoff`.

To install, run `bash .ci/run`. It installs the Debian packages (tcl, tcllib) and the PyPI packages (pytest, sympy) and checks that the tools are on the path, and then goes on as CI does: it runs the tests, rebuilds every netlist and layout, and signs off both configurations, which takes a few minutes. The EDA tools and the kit themselves are not installed by it.

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at every corner of the specification and in mismatch samples, and holds each figure against the specification's table. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in [signoff/pending](signoff/pending), which holds every figure not yet met and every part of the statement of work not yet built, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | cell descriptions (`NAME.cell.tcl`), the device sizes (`vdba.params`), the schematics and symbols generated from them |
| netlist/ | SPICE netlists exported from the schematics by `make netlist` |
| layout/ | Magic Tcl scripts, one for each cell |
| benches/ | ngspice decks and post scripts that signoff runs |
| rules/ | the guard-ring rule |
| signoff/ | configurations, copies of the locked limits, the pending list |
| doc/ | datasheets, the noise study and the design review table |
| tests/ | tests, with the project's own inputs in tests/cases/, files taken from elsewhere in tests/fixtures/ and planted faults in tests/faults/ |
