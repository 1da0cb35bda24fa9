# oro-cascode

Regulated cascode current mirrors on IHP SG13G2 1.2 V CMOS, and `rgcsize`, the Tcl
tool that sizes them and writes their views.

## 1 Design

The mirror is the regulated cascode with an offset generator in its feedback loop
("Regulated Cascode Current Mirror with Improved Voltage Swing", section III, Fig. 7).
In each half, the amplifier M_B holds the drain of the bottom device one V_OS below its
own gate, and the diode-connected M_OS, fed with a small I_OS and bypassed by the MIM
capacitor C_OS, sets V_OS near the threshold of M_B. With W_REF / W_B = I_REF / I_AUX
at equal length, the loop holds V_DS of M_REF and M_OUT near their saturation voltage,
which gives the output its swing down to 0.35 V. The auxiliary and offset currents come
from a pmos mirror biased by M_BIAS, a stack of M_REF's finger on the mirror gate, so the
block is a two-pin current copier. A MIM capacitor C_GO on the output cascode gate alone
makes the output loop slower than the reference loop, so when I_REF turns on from zero
the reference loop closes before M_OUT conducts. An nmos diode from IN to gcr lets the
reference half hold IN while VDD is still off, a hold circuit keeps gco at VSS while OUT
is below its range, and a gate capacitor on gcr keeps x still on a fast VDD edge. I_OUT
then stays within 8.2 % of I_REF after extraction in every power-up order and supply
event of the testbenches, at 10 uA and at 100 uA (section 4, doc/powerup.rst).

The 100 uA mirror comes from the same rules. Its cascodes and bias pmos keep the gate
areas of the 10 uA mirror at ten times W/L, with shorter channels, so the node
capacitances, the inversion levels and the power-up parts stay as they are.

Every matched pair is laid out in ABBA and BAAB blocks of equal units in one
orientation, with dummies at the row ends and no trunk over a matched gate
(doc/layout.rst).

The block has the pins below.

| pin | direction | function |
|-----|-----------|----------|
| IN  | input     | reference current I_REF, sunk |
| OUT | output    | mirrored current, sunk, V_OUT from 0.35 V to VDD |
| VDD | supply    | 1.08 V to 1.32 V |
| VSS | ground    | substrate and sources |

The mirrors are listed below.

| cell | I_REF | I_AUX | I_OS | sizes | state |
|------|-------|-------|------|-------|-------|
| rgc_mirror_10u  | 10 uA  | 2 uA  | 50 nA | `rgcsize size` (doc/rgcsize.rst) | laid out, SIGNOFF PASS (section 4) |
| rgc_mirror_100u | 100 uA | 20 uA | 0.5 uA | `rgcsize size`, the same rules (doc/rgcsize.rst, section 5.1) | laid out, SIGNOFF PASS (section 4) |

The specification and the corners are in signoff/NAME.limits.toml, copied unchanged
from the project's locked set. Open items, each with its reason, are in signoff/pending.
doc/design_review.rst lists the review findings and the runs that cover them.

## 2 Flow

`rgcsize`, the sizing tool, runs in four stages, which doc/rgcsize.rst describes.

| stage | writes |
|-------|--------|
| `rgcsize tables` | gm/ID tables of both devices at the five corners, from ngspice sweeps, in build/tables/ |
| `rgcsize size DESIGN` | sizes and the predicted operating point of every corner, build/views/DESIGN/sizes.tcl |
| `rgcsize emit DESIGN` | xschem schematic and symbol, ngspice testbenches (op, dc, ac, tran, startup, powerup, lateload, vddstep) and a Magic Tcl layout script, in build/views/DESIGN/ |
| `rgcsize check DESIGN` | prediction errors against an operating point of a netlist; the predict testbench of signoff |
| `rgcsize match DESIGN` | checks the table of matched groups that the layout script writes (centroid distance, orientation, metal over the gates) |

xschem netlists the schematic into build/netlist/, and Magic runs the layout script with
the kit's device generators into build/gds/. The layout script sources the drawing
library tool/layout_library.tcl and writes the table of matched groups beside the GDS.
`make views` copies the emitted views, the table and sizes.tcl into xschem/, benches/,
layout/ and designs/DESIGN/, where they are committed; sign-off holds the committed
copies equal to the build. `make tables-study` adds the sf and fs tables in
build/tables-study/, and `make gradient` runs the V_TH gradient study of doc/layout.rst
on the netlist of the last signoff run, both outside the sign-off flow.

## 3 Use

Tools needed on PATH: tclsh 8.6 with tcltest, make, ngspice, xschem, Magic, Netgen,
KLayout and `signoff`, the sign-off command. PDK_ROOT must hold ihp-sg13g2, and
$HOME/.xschem must exist (xschem writes no netlist otherwise).

Set-up, once per shell:

    export PDK=ihp-sg13g2
    mkdir -p $HOME/.xschem

Build the paper's case (rgc_mirror_10u) from the tables up and sign it off:

    make

Run the tests (after `make`, whose products they read):

    make check

`make` ends with `signoff run signoff/rgc_mirror_10u.toml`. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, and CI accepts it; SIGNOFF FAIL stops `make`.

CI runs .ci/run, which installs what is missing, runs `make` and then `make check`,
prints signoff/pending and ends with the line "N passed, N failed". At commit 9748802,
.ci/run on a clean clone with an empty HOME took 825 s on this machine's 8 cores (make
806 s, of which the tables 54 s, the signoff spec check 302 s and the faults 443 s), and
ended with 387 passed, 0 failed. The gradient study (`make gradient`) is not part of CI.

## 4 Results

The figures below are the worst over the five corners after extraction, from the
report.json of `signoff run signoff/rgc_mirror_10u.toml` in `make` at commit 9748802.
The mismatch row is the sigma of 30 samples at tt.

| row | limit | worst | where | state |
|-----|-------|-------|-------|-------|
| iout_error | at most 1 % | 0.358 % | ff_hot | met |
| rout | at least 20 MOhm | 37.5 MOhm | ff_hot | met |
| mismatch | at most 1 % | 0.580 % | tt | met |
| vds_ref | 60 mV to 200 mV | 93.9 mV to 149.1 mV | ff_cold, ss_hot | met |
| supply | at most 16 uA | 14.51 uA | ff_cold | met |
| vos_prediction | at most 15 mV | 0.090 mV | ff_hot | met |
| vds_ref_prediction | at most 15 mV | 0.522 mV | ff_hot | met |
| vdsat_tracking (own) | at most 25 mV | 4.0 mV | ff_hot | met |
| overshoot (own) | at most 10 % | 1.20 % | tt | met |
| turnon_overshoot (own), 9 us after VDD | at most 10 % | 1.94 % | ff_cold | met |
| early_turnon_overshoot (own), 0.2 us after VDD | at most 10 % | 1.94 % | ff_cold | met |
| rampon_overshoot (own), reference on during the ramp | at most 10 % | 2.84 % | ff_cold | met |
| startup (own) | at most 10 us | 4.91 us | ss_hot | met |
| iref_first_overshoot (own), I_REF before VDD | at most 10 % | 2.95 % | ff_hot | met |
| late_load_overshoot (own), load up 20 us after VDD | at most 10 % | 8.12 % | ff_hot | met |
| vdd_step_overshoot (own), 1.32 V to 1.08 V and back | at most 10 % | 4.35 % | ff_cold | met |
| settling (stretch), 5 uA to 10 uA | none | 1027 ns at tt, 1431 ns worst | ff_hot | measured |
| settling_down (stretch), 10 uA to 5 uA | none | 2818 ns at tt, 3819 ns worst | ss_hot | measured |

DRC, LVS and PEX pass on the 135.08 um by 175.45 um layout (23700 um2). Every matched
group has a centroid distance of 0.000 um, one orientation and no drawn metal over its
gates (layout/rgc_mirror_10u.match.txt). Under a V_TH gradient of 1 mV/mm in x, I_OUT /
I_REF moved by 0.0003 %, and by 0.025 % at 0.1 mV/um, on the layout of commit 42a0d38
(doc/layout.rst, section 3). All ten planted faults are caught: the gco wire left out
of the layout (lvs), a committed bench edited apart from its generator (rebuilt), the
four sizing faults of doc/rgcsize.rst (M_B doubled and W_OS divided by 8, each in the
sizing code and in the emitted views only), M_BO drawn mirrored (the matched-group
check of `make gds`), and the clamp, the hold and the gcr capacitor each disabled in the
device list (the powerup rows). The verdict is SIGNOFF PASS. The block grew from 16400 um2 with
the matched placement, which moved the C_GO grid off the pmos rows and sends four trunks
round the rows (doc/layout.rst, section 4). doc/rgcsize.rst, section 7, lists the known
limits of the tool, and doc/powerup.rst, section 5, those of the power-up scheme.
