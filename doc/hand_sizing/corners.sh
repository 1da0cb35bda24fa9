#!/usr/bin/env bash
# ------------------------------------------------------------------------
# corners.sh
# Hand-sizing runs of mirror.sp at the five corners
# ------------------------------------------------------------------------
# usage: corners.sh ["param=value ..."]   (run from any folder)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
params=${1:-}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"
cp "$here/mirror.sp" "$work/"
cd "$work"

printf '%-8s %8s %8s %8s %8s %7s %8s %8s %8s %8s\n' corner vds_mv vdsat_mv track_mv vos_mv gm_id idd_ua err_pct rout_mo os_pct
for corner in "tt tt 1.20 27" "ss_hot ss 1.08 125" "ff_cold ff 1.32 -40" "ss_cold ss 1.08 -40" "ff_hot ff 1.08 125"; do
    set -- $corner
    cat > deck.sp <<DECK
* hand-sizing run at $1
.lib cornerMOSlv.lib mos_$2
.lib cornerCAP.lib cap_typ
.include mirror.sp
.temp $4
vdd  vdd 0 $3
iref vdd in dc 10u pulse(10u 10u 0 1n 1n 1 2)
vout out 0 dc 0.6 ac 1
xdut in out vdd 0 mirror $params
.option method=gear
.control
op
let vth   = @n.xdut.xmref.nsg13_lv_nmos[vth]
let gm_id = @n.xdut.xmref.nsg13_lv_nmos[gm] / @n.xdut.xmref.nsg13_lv_nmos[ids]
let vds   = v(xdut.x)
let vdsat = v(in) - vth
echo "op \$&vds \$&vdsat \$&v(xdut.gbr) \$&gm_id \$&i(vdd) \$&i(vout)"
dc vout 0.35 $3 0.01
let err = abs(-i(vout) / 10u - 1) * 100
meas dc err_max max err
ac dec 10 1 10
let z = abs(1 / i(vout))
meas ac rout find z at=1
alter @iref[pulse] = [ 5u 10u 2u 1n 1n 1 2 ]
tran 2n 20u
let iout = -i(vout)
meas tran peak max iout from=2u to=20u
let over = (peak - 10u) / 5u * 100
echo "over \$&over"
.endc
.end
DECK
    ngspice -b deck.sp > run.out 2>&1 || { cat run.out; exit 1; }
    awk -v corner="$1" '
        $1 == "op"       { vds = $2 * 1000; vdsat = $3 * 1000; vos = ($4 - $2) * 1000; gmid = $5; idd = -$6 * 1e6 }
        $1 == "err_max"  { err = $3 }
        $1 == "rout"     { rout = $3 / 1e6 }
        $1 == "over"     { over = $2 }
        END { printf "%-8s %8.1f %8.1f %8.1f %8.1f %7.2f %8.2f %8.3f %8.1f %8.2f\n",
              corner, vds, vdsat, vds - vdsat, vos, gmid, idd, err, rout, over }
    ' run.out
done
