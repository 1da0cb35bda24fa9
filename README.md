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
block is a two-pin current copier that starts without a start-up circuit.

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
| rgc_mirror_10u  | 10 uA  | 2 uA  | 50 nA | hand-written (doc/hand_sizing.rst) | laid out, signed off through `signoff run` in CI |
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
prints signoff/pending and ends with the line "N passed, N failed".
