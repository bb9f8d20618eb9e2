#!/bin/sh
# Pixel leakage runs outside signoff
# usage: tests/leakage/run.sh DECK CORNER [NAME=VALUE ...]
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
export ROOT=$root
deck=$1
corner=$2
shift 2
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

case $corner in
    tt) process=tt; vdd=3.3; temp=27; rc=typ ;;
    ss_cold) process=ss; vdd=3.0; temp=-20; rc=wcs ;;
    ss_hot) process=ss; vdd=3.0; temp=85; rc=wcs ;;
    ff_hot) process=ff; vdd=3.6; temp=85; rc=bcs ;;
    *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac

name=$(basename "$deck" .sp)_$corner
for setting in "$@"; do name=${name}_$(echo "$setting" | tr '=' '-'); done
out=${OUT:-/tmp/leakage}/$name
mkdir -p "$out"
echo "run.sh: $name in $out" >&2

# kit models and the corner
{
    echo "set num_threads=1"
    for model in psp103 psp103_nqs r3_cmc; do echo "osdi $osdi/$model.osdi"; done
} > "$out/.spiceinit"
{
    echo "* $deck at $corner"
    echo ".lib $models/cornerMOSlv.lib mos_$process"
    echo ".lib $models/cornerMOShv.lib mos_$process"
    echo ".lib $models/cornerRES.lib res_$rc"
    echo ".lib $models/cornerCAP.lib cap_$rc"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    cat "$root/tests/leakage/$deck"
    for setting in "$@"; do echo ".param $setting"; done
} > "$out/run.sp"

# run, and fail on a failed operating point or a missing figure
cd "$out"
ngspice -b run.sp > run.log 2>&1 || { echo "run.sh: ngspice failed, see $out/run.log" >&2; exit 1; }
if grep -q "gmin stepping failed\|rror" run.log; then
    echo "run.sh: operating point or measure failed, see $out/run.log" >&2
    exit 1
fi
grep -E "^[a-z0-9_]+ = " run.log
