# Cases of the prediction check

`tests/test_predictions.tcl` reads these files.

| File | What it is |
|---|---|
| `gm_bench.txt` | the output of `signoff sim signoff/vdba.toml gm --schematic` on the hand-sized block of attempt 5 |
| `exact.json` | predictions in the format of `bin/illquad vdba --out`, with the figures of `gm_bench.txt` copied in, so every error is zero |
| `garbled_bench.txt` | `gm_bench.txt` with k at tt as `abc` |
| `missing_bench.txt` | `gm_bench.txt` without its ss_hot line |
| `missing_corner.json` | `exact.json` without its ff_hot corner |
| `not_json.json` | JSON cut off before its closing brace |
| `check/CORNER.txt` | the run.log of each corner from `signoff sim signoff/vdba_check.toml check --schematic --out check` on the block of `xschem/vdba.params`; the test lays them out as `check/spec/check/CORNER/run.log`, as signoff writes them |
