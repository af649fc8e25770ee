#!/usr/bin/env bash
# Noise study: run one attempt on the schematic
set -euo pipefail
attempt=${1:?usage: study/run_attempt.sh N}
root=$(cd "$(dirname "$0")/.." && pwd)
source_dir=$root/study/attempt$attempt
work=$root/build/study/attempt$attempt
[ -d "$source_dir" ] || { echo "no study/attempt$attempt"; exit 2; }
if [ -f "$source_dir/README" ]; then cat "$source_dir/README"; fi

# copy the project and put the attempt's files in place
echo "== attempt $attempt: copy into $work"
rm -rf "$work"
mkdir -p "$work"
(cd "$root" && git ls-files | grep -v '^layout/' | tar cf - -T -) | tar xf - -C "$work"
# an attempt without its own files is the project's design as it stands
for file in vdba.params vdba_gm.cell.tcl; do
  if [ -f "$source_dir/$file" ]; then cp "$source_dir/$file" "$work/xschem/"; fi
done
if [ -f "$source_dir/check.sp" ]; then cp "$source_dir/check.sp" "$work/benches/check.sp"; fi
cd "$work"
make netlist > netlist.txt 2>&1 || { cat netlist.txt; exit 1; }

# run the benches, two cores
echo "== attempt $attempt: gm bench at every corner and 40 samples"
signoff sim signoff/vdba.toml gm --schematic -j 2 > gm.txt 2>&1 || true
grep -E '^(gm|row) ' gm.txt | cut -c1-400
echo "== attempt $attempt: check deck at every corner"
signoff sim signoff/vdba_check.toml check --schematic --samples 0 -j 2 > check.txt 2>&1 || true
for corner in ss_cold ff_hot; do
  echo "-- $corner"
  grep -hE '^(id_ratio|vds_margin|vs1_bottom|vs2_bottom|vt_least|gm_xm1a|gmbs_xm1a|id_xm1a|rd_ohm)' \
    build/signoff/vdba_check.sim.check/spec/check/$corner/run.log | grep -v 'xm1b\|xm2b' | tr '\n' ' '
  echo
done
for corner in tt tt_hot ss_hot; do
  echo "== attempt $attempt: noise shares at $corner"
  signoff sim signoff/vdba_check.toml shares --schematic --corner $corner --samples 0 -j 2 2>&1 \
    | grep '^shares' | tr ',' '\n'
done
