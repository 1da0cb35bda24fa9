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
makes the output loop slower than the reference loop, so at power-up, and when I_REF
turns on from zero, the reference loop closes before M_OUT conducts, and I_OUT stays
within 2.4 % of I_REF after extraction (doc/hand_sizing.rst, section 2.3).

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
| rgc_mirror_10u  | 10 uA  | 2 uA  | 50 nA | hand-written (doc/hand_sizing.rst) | laid out, SIGNOFF OPEN in CI (section 4) |
| rgc_mirror_100u | 100 uA | 20 uA | 0.5 uA | not sized yet | listed in signoff/pending |

The specification and the corners are in signoff/NAME.limits.toml, copied unchanged
from the project's locked set. Open items, each with its reason, are in signoff/pending.
doc/design_review.rst lists the review findings and the runs that cover them.

## 2 Flow

`rgcsize emit DESIGN` reads designs/DESIGN.tcl and designs/DESIGN/sizes.tcl, and writes
the xschem schematic and symbol, the ngspice testbenches (op, dc, ac, tran, startup) and
a Magic Tcl layout script into build/views/DESIGN/. xschem netlists the schematic into
build/netlist/, and Magic runs the layout script with the kit's device generators into
build/gds/. `make views` copies the emitted views into xschem/, benches/ and layout/,
where they are committed; sign-off holds the committed copies equal to the build.

The sizing stages (`rgcsize tables`, `rgcsize size`) and the prediction check
(`rgcsize check`) are not built yet. `rgcsize check` exits 1, so the prediction rows
stay open in signoff/pending.

## 3 Use

Tools needed on PATH: tclsh 8.6 with tcltest, make, ngspice, xschem, Magic, Netgen,
KLayout and `signoff`, the sign-off command. PDK_ROOT must hold ihp-sg13g2, and
$HOME/.xschem must exist (xschem writes no netlist otherwise).

Set-up, once per shell:

    export PDK=ihp-sg13g2
    mkdir -p $HOME/.xschem

Build the paper's case (rgc_mirror_10u) and sign it off:

    make

Run the tests (after `make`, whose products they read):

    make check

`make` ends with `signoff run signoff/rgc_mirror_10u.toml`. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, and CI accepts it; SIGNOFF FAIL stops `make`.

CI runs .ci/run, which installs what is missing, runs `make` and then `make check`,
prints signoff/pending and ends with the line "N passed, N failed". At commit c9c2b22,
.ci/run on a clean clone with an empty HOME took 69 s on this machine's 8 cores and
164 s with `taskset -c 0,1` on two cores.

## 4 Results

The figures below are the worst over the five corners after extraction, from the
report.json of `signoff run signoff/rgc_mirror_10u.toml` in the two-core CI run of
commit c9c2b22. The mismatch row is the sigma of 30 samples at tt.

| row | limit | worst | where | state |
|-----|-------|-------|-------|-------|
| iout_error | at most 1 % | 0.199 % | ff_hot | met |
| rout | at least 20 MOhm | 52.0 MOhm | ff_hot | met |
| mismatch | at most 1 % | 0.701 % | tt | met |
| vds_ref | 60 mV to 200 mV | 95.8 mV to 155.9 mV | ss_cold, ss_hot | met |
| supply | at most 16 uA | 14.45 uA | ff_cold | met |
| overshoot (own) | at most 10 % | 1.27 % | ss_cold | met |
| turnon_overshoot (own), 9 us after VDD | at most 10 % | 2.14 % | ff_cold | met |
| early_turnon_overshoot (own), 0.2 us after VDD | at most 10 % | 2.38 % | ff_hot | met |
| rampon_overshoot (own), reference on during the ramp | at most 10 % | 2.34 % | ff_hot | met |
| startup (own) | at most 10 us | 2.89 us | ss_hot | met |
| vos_prediction, vds_ref_prediction, vdsat_tracking | 15 mV, 15 mV, 25 mV | not measured | | open, no predictor yet |
| settling (stretch) | none | 981 ns at tt, 1358 ns worst | | measured |

DRC, LVS and PEX pass on the 95.96 um by 133.9 um layout (12849 um2, 690 fF of
extracted wiring), and both planted faults (the gco wire left out of the layout, a
committed bench edited apart from its generator) are caught. The verdict is
SIGNOFF OPEN, because the three prediction rows wait for the sizing tool.
