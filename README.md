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
reference half hold IN while VDD is still off, an output hold clamps gco to a diode near
its regulated level once y has fallen well below x, so gco cannot rail while OUT is below
its compliance, and a gate capacitor on gcr keeps x still on a fast VDD edge. I_OUT
then stays within 8.6 % of I_REF after extraction in every power-up order and supply
event of the testbenches, at 10 uA and at 100 uA (section 4, doc/powerup.rst). Their
load on OUT is a voltage source or a pmos diode on a supply of its own, and in the
testbench of I_REF before VDD that supply is up before VDD. With a pmos diode load on
VDD itself, OUT rises with VDD and this bound fails (100 uA, I_REF on before a 1 us
ramp).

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
| `rgcsize emit DESIGN` | xschem schematic and symbol, ngspice testbenches (op, dc, ac, tran, startup, powerup, lateload, vddstep, floor, starve) and a Magic Tcl layout script, in build/views/DESIGN/ |
| `rgcsize check DESIGN` | prediction errors against an operating point of a netlist; the predict testbench of signoff |
| `rgcsize match DESIGN` | checks the table of matched groups that the layout script writes (centroid distance, orientation, metal over the gates) |

xschem netlists the schematic into build/netlist/, and Magic runs the layout script with
the kit's device generators into build/gds/. The layout script sources the drawing
library tool/layout_library.tcl and writes the table of matched groups beside the GDS.
`make rules` runs the project's own KLayout scripts for LU.b (rules/lu_b.py) and the
wide-line spaces (rules/wide_spacing.py) on every GDS and prints their figures; a
violation or a script that cannot run stops `make` (doc/layout.rst, section 6).
`make views` copies the emitted views, the table and sizes.tcl into xschem/, benches/,
layout/ and designs/DESIGN/, where they are committed; sign-off holds the committed
copies equal to the build. `make tables-study` adds the sf and fs tables in
build/tables-study/, and `make gradient` runs the V_TH gradient study of doc/layout.rst
on the netlist of the last signoff run, both outside the sign-off flow.

## 3 Use

Tools needed on PATH: tclsh 8.6 with tcltest, make, ngspice, xschem, Magic, Netgen,
KLayout and `signoff`, the sign-off command. PYTHON_EXE must name a Python with
KLayout's klayout module. PDK_ROOT must hold ihp-sg13g2, and $HOME/.xschem must exist
(xschem writes no netlist otherwise).

Set-up, once per shell:

    export PDK=ihp-sg13g2
    mkdir -p $HOME/.xschem

Build both mirrors, the paper's case rgc_mirror_10u and rgc_mirror_100u, from the
tables up and sign them off:

    make

Run the tests (after `make`, whose products they read):

    make check

`make` ends with `signoff run signoff/rgc_mirror_10u.toml` and
`signoff run signoff/rgc_mirror_100u.toml`. Only a last line of SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending,
and CI accepts it; SIGNOFF FAIL stops `make`.

CI runs .ci/run, which installs what is missing, runs `make` and then `make check`,
prints signoff/pending and ends with the line "N passed, N failed". The times of .ci/run
on a clean clone of commit 61d37d2 with an empty HOME are given below. The 8-core run
shared the machine with up to four review simulations during its first half, and the
2-core run with other work on the remaining six cores.

| cores | .ci/run | make | tables | rgc_mirror_10u spec, faults | rgc_mirror_100u spec, faults | result |
|-------|---------|------|--------|-----------------------------|------------------------------|--------|
| 8 | 1228 s | 1206 s | 97 s | 320 s, 323 s | 208 s, 232 s | 432 passed, 0 failed |
| 2, `taskset -c 0,1` | 2362 s | 2337 s | 89 s | 457 s, 541 s | 701 s, 524 s | 432 passed, 0 failed |

The limit is 60 minutes on two cores. `make rules`, added after commit 61d37d2, took
7.7 s more on both layouts (8 cores), and tests/rules.test adds 28 tests. The gradient
study (`make gradient`) is not part of CI.

## 4 Results

The figures below are the worst over the five corners after extraction, each with its
corner, from `make signoff` (both `signoff run` configurations) on the working tree that
was committed as e19cb48, which carries the compliance hold (Power-up and supply events,
section 6.3). The mismatch row is the sigma of 30 samples at tt. Both mirrors meet every
row and end in SIGNOFF PASS.

| row | limit, 10 uA | rgc_mirror_10u | limit, 100 uA | rgc_mirror_100u |
|-----|--------------|----------------|---------------|-----------------|
| iout_error | at most 1 % | 0.222 % ff_hot | at most 1 % | 0.247 % ff_hot |
| rout | at least 20 MOhm | 42.3 MOhm ff_hot | at least 2 MOhm | 2.60 MOhm ff_hot |
| mismatch | at most 1 % | 0.715 % tt | at most 1 % | 0.661 % tt |
| vds_ref | 60 mV to 200 mV | 93.9 mV ff_cold to 149.2 mV ss_hot | 60 mV to 200 mV | 92.2 mV ss_cold to 149.0 mV ss_hot |
| supply | at most 16 uA | 14.49 uA ff_cold | at most 160 uA | 145.5 uA ff_cold |
| vos_prediction | at most 15 mV | 0.088 mV ff_hot | at most 15 mV | 0.107 mV ff_hot |
| vds_ref_prediction | at most 15 mV | 0.140 mV ff_hot | at most 15 mV | 0.091 mV ss_hot |
| vdsat_tracking (own) | at most 25 mV | 3.5 mV ff_hot | at most 25 mV | 7.9 mV ss_cold |
| overshoot (own), I_REF step | at most 10 % | 1.48 % ss_cold | at most 10 % | 1.31 % ss_hot |
| turnon_overshoot (own), 9 us after VDD | at most 10 % | 1.87 % ff_cold | at most 10 % | 2.63 % ff_hot |
| early_turnon_overshoot (own), 0.2 us after VDD | at most 10 % | 1.87 % ff_cold | at most 10 % | 3.22 % ff_hot |
| rampon_overshoot (own), reference on during the ramp | at most 10 % | 3.92 % ff_cold | at most 10 % | 2.10 % ff_hot |
| startup (own) | at most 10 us | 5.52 us ss_hot | at most 10 us | 0.97 us ss_cold |
| iref_first_overshoot (own), I_REF before VDD | at most 10 % | 3.93 % ff_hot | at most 10 % | 3.75 % ff_hot |
| late_load_overshoot (own), load up 20 us after VDD | at most 10 % | 8.58 % ff_hot | at most 10 % | 4.24 % ff_cold |
| vdd_step_overshoot (own), 1.32 V to 1.08 V and back | at most 10 % | 6.69 % ff_cold | at most 10 % | 7.87 % ff_cold |
| vout_floor (own), from a sweep that starts at 0 V | at most 200 mV | 154.4 mV ss_hot | at most 200 mV | 155.7 mV ss_hot |
| starved_load_ripple (own), 90 %, 50 %, 10 % load | at most 20 mV | 0.0001 mV ff_cold | at most 20 mV | 0.00001 mV ss_cold |
| rout_top (own), R_OUT at VDD - 50 mV | at least 20 MOhm | 59.5 MOhm ff_hot | at least 2 MOhm | 4.14 MOhm ff_hot |
| settling (stretch), step up, 1 % band around the nominal current | none | 1111 ns tt, 1608 ns ff_hot | none | 138 ns tt, 192 ns ss_hot |
| settling_down (stretch), step down, 1 % band around the nominal current | none | 3896 ns tt, 5331 ns ss_hot | none | 415 ns tt, 575 ns ss_hot |

I_OUT reaches its final value only after the testbench's window, so against that value
the step up of rgc_mirror_10u at ff_hot settles later than the figure given.

DRC, LVS and PEX pass on both layouts: 27,951 um2 at 10 uA and 29,798 um2 at 100 uA
(the figure of signoff), larger than the 23,700 um2 and 22,599 um2 of commit 61d37d2
because the hold parts lengthen the row of the cascodes. Every matched group has a
centroid distance of 0.000 um, one orientation and no drawn metal over its gates
(layout/NAME.match.txt). Under a V_TH gradient of 1 mV/mm in x, I_OUT / I_REF of the
10 uA mirror moved by 0.0003 %, and by 0.025 % at 0.1 mV/um, on the layout of commit
42a0d38 (doc/layout.rst, section 3). The same eleven planted faults are caught on each
mirror: the gco wire left out of the layout (lvs), a committed bench edited apart from
its generator (rebuilt), the four sizing faults of doc/rgcsize.rst (M_B doubled and W_OS
divided by 8, each in the sizing code and in the emitted views only), M_BO drawn
mirrored (the matched-group check of `make gds`), the clamp, the hold and the gcr
capacitor each disabled in the device list (the power-up rows), and a hold that trips at
a device threshold on OUT (vout_floor).

The own rule scripts find no violation on either layout. The largest distance from N+
active to a substrate tie is 9.075 um at 10 uA and 9.790 um at 100 uA (LU.b, limit
20 um), and no space beside a wide line is below its limit (least covered spaces 1.300 um
on Metal1 and 1.000 um on Metal5 on both layouts), from `make rules` on the layouts of
commit 61d37d2, which the rule scripts leave unchanged (doc/layout.rst, section 6).

The predictions of the 100 uA mirror against the extracted operating point at every
corner are in doc/rgcsize.rst, section 5.1, and its layout in doc/layout.rst, section
4.1. With the pmos r_ds limited, the study of the architecture's section 1.4, a review
run on the schematic gave R_OUT of the 100 uA mirror 1.24 MOhm at ss_hot, below its
2 MOhm limit. That study belongs to the crossing study, which stands in signoff/pending
(doc/design_review.rst, section 7). doc/rgcsize.rst, section 7, lists the known limits
of the tool, and doc/powerup.rst, section 5, those of the power-up scheme.
