#!/usr/bin/env bash
# Supply against noise: the vdba block scaled by s
set -euo pipefail
[ $# -ge 1 ] || { echo "usage: study/scale.sh S [S ...]"; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
model=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_1p41.model.spice
[ -f "$model" ] || { echo "scale: no resistor model $model"; exit 2; }

# read the unit's contact and sheet resistance from the kit
read -r rcon rsheet < <(awk '/^\+ rcon =/ {c = $4} /^\+ rsheet =/ {s = $4} END {print c, s}' "$model")
[ -n "$rcon" ] && [ -n "$rsheet" ] || { echo "scale: no rcon or rsheet in $model"; exit 2; }
echo "scale: res_high_po_1p41 is ${rcon} ohm of contacts and ${rsheet} ohm a square"

for s in "$@"; do
  [[ $s =~ ^[0-9]*\.?[0-9]+$ ]] && awk -v s="$s" 'BEGIN {exit !(s > 0 && s <= 2)}' || { echo "scale: $s is no scale between 0 and 2"; exit 2; }
  work=$root/build/study/scale_$s

  # copy the project without its layout
  echo "== s = $s: copy into $work"
  rm -rf "$work"
  mkdir -p "$work"
  (cd "$root" && git ls-files --cached --others --exclude-standard | grep -v '^layout/' | tar cf - -T -) | tar xf - -C "$work"

  # scale every device width by s and the resistor unit by 1/s
  #
  # The unit keeps its 1.41 um width, so its length grows by more than 1/s
  # to carry the contact resistance as well.
  awk -v s="$s" -v rcon="$rcon" -v rsheet="$rsheet" '
    NR == 1 {print "# scaled by study/scale.sh with s = " s " from xschem/vdba.params, which bin/illquad params writes"; next}
    $1 == "set" && $2 == "res_length" {
      $3 = sprintf("%.3f", (rcon + rsheet*$3)/(s*rsheet) - rcon/rsheet); found++
    }
    $1 == "set" && $2 ~ /_width$/ && $2 != "res_width" {$3 = sprintf("%g", $3*s); widths++}
    {print}
    END {if (!found || widths < 10) exit 1}
  ' "$root/xschem/vdba.params" > "$work/xschem/vdba.params" || { echo "scale: xschem/vdba.params has no res_length or too few widths"; exit 1; }
  grep -E '^set (res_length|pair_width|tail_width|mirror_width|follower_width|compensation_width) ' "$work/xschem/vdba.params" | tr '\n' ' '
  echo

  # export the netlists and run the gm bench on the schematic
  cd "$work"
  make netlist > netlist.txt 2>&1 || { cat netlist.txt; exit 1; }
  echo "== s = $s: gm bench at every corner on the schematic"
  signoff sim signoff/vdba.toml gm --schematic --samples 0 -j 2 > gm.txt 2>&1 || true

  # print the figures of every corner, failing on a missing one
  for corner in tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot; do
    line=$(grep -E "^gm $corner: " gm.txt || true)
    for figure in gm_us r5_ohm k idd_ua noise_nv thd_db; do
      [[ $line =~ (^|[ ,])$figure=-?[0-9] ]] || { echo "scale: no $figure at $corner in $work/gm.txt"; tail -n 20 gm.txt; exit 1; }
    done
    echo "$line" | tr ',' '\n' | grep -E '^gm |^ (r5_ohm|gm_us|k|idd_ua|noise_nv|thd_db)=' | tr -d '\n'
    echo
  done
  cd "$root"
done
