#!/usr/bin/env bash
# ------------------------------------------------------------------------
# turnon.sh
# Zero-state turn-on runs of mirror.sp at the five corners
# ------------------------------------------------------------------------
# usage: turnon.sh ["param=value ..."] [mirror deck, default mirror.sp here]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
params=${1:-}
deck=$(cd "$(dirname "${2:-$here/mirror.sp}")" && pwd)/$(basename "${2:-mirror.sp}")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"
cp "$deck" "$work/mirror.sp"
cd "$work"

# VDD ramps from 0 in 1 us with the reference off, I_REF steps to 10 uA at
# 10 us through a kit pmos mirror, V_OUT is held at 0.6 V
printf '%-8s %12s %12s\n' corner turnon_pct iout_20us_ua
for corner in "tt tt 1.20 27" "ss_hot ss 1.08 125" "ff_cold ff 1.32 -40" "ss_cold ss 1.08 -40" "ff_hot ff 1.08 125"; do
    set -- $corner
    cat > deck.sp <<DECK
* zero-state turn-on at $1
.lib cornerMOSlv.lib mos_$2
.lib cornerCAP.lib cap_typ
.include mirror.sp
.temp $4
vdd    vdd 0  pwl(0 0 1u $3)
iref   pg  0  dc 0 pulse(0 10u 10u 1n 1n 1 2)
xmpref pg  pg vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmpout in  pg vdd vdd sg13_lv_pmos w=10u l=2u ng=1
vout   out 0  0.6
xdut   in out vdd 0 mirror $params
* trapezoidal integration rings on i(vout)
.option method=gear
.control
tran 2n 20u 0 2n
let iout  = -i(vout)
let after = time ge 10u
let turnon = 100 * (vecmax(iout * after) - 10u) / 10u
let last  = iout[length(iout) - 1] * 1e6
echo "turnon \$&turnon \$&last"
.endc
.end
DECK
    ngspice -b deck.sp > run.out 2>&1 || { cat run.out; exit 1; }
    awk -v corner="$1" '$1 == "turnon" { printf "%-8s %12.2f %12.3f\n", corner, $2, $3 }' run.out
done
