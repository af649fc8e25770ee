#!/usr/bin/env bash
# Current-mirror OTA probe at five corners
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../../build/study/mirror_ota}
mkdir -p "$work"
for corner in "tt 27" "ss -40" "ff 125" "ss 125" "ff -40"; do
  set -- $corner
  deck=$work/mirror_ota_$1_$2.sp
  { echo "* mirror OTA at $1 $2 C"; echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1"; echo ".option temp=$2"; tail -n +2 "$here/mirror_ota.sp"; } > "$deck"
  echo "== $1 $2 C"
  (cd "$work" && ngspice -b "$deck") 2>&1 | grep -E '^(idd|v\(d1\)|k|gmz) = ' || { echo "ngspice failed at $1 $2"; exit 1; }
done
