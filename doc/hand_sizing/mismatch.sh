#!/usr/bin/env bash
# ------------------------------------------------------------------------
# mismatch.sh
# Monte Carlo of mirror.sp at tt, mismatch only
# ------------------------------------------------------------------------
# usage: mismatch.sh [samples, default 100] ["param=value ..."]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
samples=${1:-100}
params=${2:-}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"
cp "$here/mirror.sp" "$work/"
cd "$work"

cat > deck.sp <<DECK
* mismatch at tt
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.include mirror.sp
.temp 27
vdd  vdd 0 1.2
iref vdd in dc 10u
vout out 0 dc 0.6
xdut in out vdd 0 mirror $params
.control
setseed 1
let n = 0
while n < $samples
  mc_source
  op
  let ratio = -i(vout) / 10u * 100
  let dxy   = (v(xdut.x) - v(xdut.y)) * 1000
  echo "sample \$&n \$&ratio \$&dxy"
  let n = n + 1
end
.endc
.end
DECK
ngspice -b deck.sp > run.out 2>&1 || { tail -n 20 run.out; exit 1; }
awk '$1 == "sample" { n++; r += $3; rr += $3 * $3; d += $4; dd += $4 * $4 }
     END {
         if (n < 2) { print "no samples"; exit 1 }
         printf "samples %d\n", n
         printf "sigma of 100 I_OUT / I_REF  %.3f %%\n", sqrt((rr - r * r / n) / (n - 1))
         printf "sigma of V_X - V_Y          %.3f mV\n", sqrt((dd - d * d / n) / (n - 1))
     }' run.out
