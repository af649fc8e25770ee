# Cases of the vdba sizing

`tests/test_vdba_sizing.tcl` reads these files.

| File | What it is |
|---|---|
| `bad_input.txt` | options that `bin/illquad vdba` and `params` must refuse, each with a part of its message |
| `targets.txt` | the three target sets that the test sizes, netlists and runs on the schematic benches |
| `limits_no_k.toml` | a specification without a k row |
| `limits_garbled_k.toml` | a specification whose k row has the max `1.6x75` |
| `limits_k_last.toml` | a specification whose k row is its last block, after a k_mismatch row of other limits |
| `resistor_negative.txt` | the resistor unit's `run.log` at tt with `unit_ohm = -2028.22` |
| `resistor_nan.txt` | the same with `unit_ohm = nan` |
| `resistor_garbled.txt` | the same with `unit_ohm = 2028.2x2` |
| `resistor_no_line.txt` | the same cut off before its `unit_ohm` line |
