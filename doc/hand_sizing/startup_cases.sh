#!/usr/bin/env bash
# ------------------------------------------------------------------------
# startup_cases.sh
# Power-up and turn-on orders of a mirror deck
# ------------------------------------------------------------------------
# usage: startup_cases.sh [mirror deck, default mirror.sp here] ["param=value ..."]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
source_deck=${1:-$here/mirror.sp}
params=${2:-}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"
cp "$source_deck" "$work/mirror.sp"
cd "$work"

# Each case: name, VDD ramp (us), wait from the end of the ramp to the
# I_REF step (us), or "on" for a reference that is on from the start
cases="ramp_1us_on:1:on ramp_10ns_on:0.01:on ramp_10us_on:10:on wait_0.2us:1:0.2 wait_9us:1:9"
corners="tt:tt:1.20:27 ss_hot:ss:1.08:125 ff_cold:ff:1.32:-40 ss_cold:ss:1.08:-40 ff_hot:ff:1.08:125"

printf '%-14s' case
for corner in $corners; do printf '%9s' "${corner%%:*}"; done
printf '\n'
for case in $cases; do
    IFS=: read -r name ramp wait <<< "$case"
    printf '%-14s' "$name"
    for corner in $corners; do
        IFS=: read -r cname process vdd temp <<< "$corner"
        if [ "$wait" = on ]; then
            step=0
            reference="iref pg 0 dc 10u"
        else
            step=$(awk -v r="$ramp" -v w="$wait" 'BEGIN { print r + w }')
            reference="iref pg 0 dc 0 pulse(0 10u ${step}u 1n 1n 1 2)"
        fi
        stop=$(awk -v s="$step" -v r="$ramp" 'BEGIN { print s + r + 20 }')
        cat > deck.sp <<DECK
* $name at $cname
.lib cornerMOSlv.lib mos_$process
.lib cornerCAP.lib cap_typ
.include mirror.sp
.temp $temp
vdd    vdd 0  pwl(0 0 ${ramp}u $vdd)
$reference
xmpref pg  pg vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmpout in  pg vdd vdd sg13_lv_pmos w=10u l=2u ng=1
vout   out 0  0.6
xdut   in out vdd 0 mirror $params
* trapezoidal integration rings on i(vout)
.option method=gear
.control
tran 2n ${stop}u 0 2n
let iout  = -i(vout)
let after = time ge ${step}u
let peak  = 100 * (vecmax(iout * after) - 10u) / 10u
echo "peak \$&peak"
.endc
.end
DECK
        ngspice -b deck.sp > run.out 2>&1 || { cat run.out; exit 1; }
        awk '$1 == "peak" { printf "%9.1f", $2 }' run.out
    done
    printf '\n'
done
