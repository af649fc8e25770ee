# Cases of the TIA sizing

`tests/test_tia_sizing.tcl` reads these files.

| File | What it is |
|---|---|
| `bad_input.txt` | options that `bin/illquad tia` must refuse, each with a part of its message |
| `vdba_garbled.params` | a vdba params file whose `ref_resistor_units` is `1x1` |
| `vdba_no_r5.params` | a vdba params file without `r5_units` |
| `narrow_garbled.txt` | the narrow bias devices' `run.log` at tt with `stack_source = 8.2x1E-07`; the test puts the cache's own reference current in place of `{reference}` |
| `overlap_no_line.txt` | the gate-drain capacitance `run.log` at tt cut off after its second line |
| `noise_known.txt` | the bench's noise at W at 1 MHz: 13 nV/√Hz in all, R5's units 3 and 4 nV/√Hz, a gain of 0.5 from VCM to W, so 24 nV/√Hz for the amplifier and 10 nV/√Hz for R5 |
| `noise_no_r5.txt` | the same without R5's lines |
| `noise_garbled.txt` | the same with `onoise_spectrum = 1.3e-0x8` |
| `log_known.txt` | the bench's log with each of its figures once |
| `log_no_lag.txt`, `log_garbled.txt`, `log_twice.txt`, `log_error.txt` | the same without `lag_deg`, with `tail_ua = 2x7.1`, with `idd_ua` twice, and with an ngspice error |
