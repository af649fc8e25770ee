#!/usr/bin/env bash
# Noise study: run one attempt on the schematic
set -euo pipefail
attempt=${1:?usage: study/run_attempt.sh N}
root=$(cd "$(dirname "$0")/.." && pwd)
source_dir=$root/study/attempt$attempt
work=$root/build/study/attempt$attempt
[ -d "$source_dir" ] || { echo "no study/attempt$attempt"; exit 2; }
cat "$source_dir/README"

# copy the project and put the attempt's files in place
echo "== attempt $attempt: copy into $work"
rm -rf "$work"
mkdir -p "$work"
(cd "$root" && git ls-files --cached --others --exclude-standard | grep -v '^layout/' | tar cf - -T -) | tar xf - -C "$work"
place_files() {
  local from=$1
  for file in vdba.params vdba_gm.cell.tcl; do
    if [ -f "$from/$file" ]; then cp "$from/$file" "$work/xschem/"; fi
  done
  for file in check.sp gm_shares.sp; do
    if [ -f "$from/$file" ]; then cp "$from/$file" "$work/benches/"; fi
  done
}
# an attempt takes its base attempt's files first, then its own
if [ -f "$source_dir/base" ]; then place_files "$root/study/attempt$(cat "$source_dir/base")"; fi
place_files "$source_dir"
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
  grep -hE '^(id_ratio|vds_margin|vs1_bottom|vs2_bottom|vt_least|va_v|vg_v|gm_xm1a|gmbs_xm1a|id_xm1a|rd_ohm)' \
    build/signoff/vdba_check.sim.check/spec/check/$corner/run.log | grep -v 'xm1b\|xm2b' | tr '\n' ' '
  echo
done
for corner in tt tt_hot ss_hot; do
  echo "== attempt $attempt: noise shares at $corner"
  signoff sim signoff/vdba_check.toml shares --schematic --corner $corner --samples 0 -j 2 \
    --out build/study/shares_$corner 2>&1 | grep '^shares' | tr ',' '\n'
done

# the follower-held mirror has a loop and a noise model of its own
if grep -q '^XMF ' netlist/vdba.spice; then
  echo "== attempt $attempt: loop gain of the mirror at every corner"
  signoff sim signoff/vdba_check.toml loop --schematic --samples 0 -j 2 2>&1 | grep -E '^(loop|row) '
  echo "== attempt $attempt: noise model against the shares at tt"
  tclsh benches/noise_model.tcl build/study/shares_tt/spec/shares/tt/run.log \
    build/study/shares_tt/spec/shares/tt/post.log netlist/vdba.spice
fi
