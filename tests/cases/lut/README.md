# Cases of the gm/ID lookup

`tests/test_lut.tcl` reads these files.

| File | What it is |
|---|---|
| `small.lut` | a hand-written table of 56 rows in the format that `bin/illquad lut` writes: nfet_01v8 at tt, W 8 um, L 1 and 2 um, Vds 0.2 and 0.5 V, Vsb 0 and 0.3 V, Vgs 0 to 0.6 V; its values are chosen so that each interpolation law gives a figure that the test works out by hand |
| `truncated.lut` | a table cut off in the middle of a line, with no end line |
| `short.lut` | a table with an end line but 50 of the 56 rows that its header gives |
| `garbled.lut` | a table with `0.2z2` in one field of line 20 |
| `nokit.lut` | a table whose header names the made-up kit nokit |
| `no_column.lut` | a table without the gds_id column |
| `run_good.txt` | the log of a real ngspice run of the sweep deck of `lib/illquad/lut_sweep.tcl`, cut to two Vgs points |
| `run_error.txt` | `run_good.txt` with an ngspice error line added |
| `run_missing.txt` | `run_good.txt` with the second point removed |
| `run_unlisted.txt` | `run_good.txt` with the total noise of the first point changed, so that the noise generators no longer add up to it |

The five faulty tables were cut from an earlier `small.lut`, whose rows at Vsb 0.3 V had four times the current density; each is refused before its values are read.
