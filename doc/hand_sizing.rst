=====================================
Hand sizing of rgc_mirror_10u
=====================================

1 Sizes
=======

The sizes of designs/rgc_mirror_10u/sizes.tcl were chosen by hand from
ngspice operating points, DC sweeps, AC and step runs of a parameterised copy
of the mirror (doc/hand_sizing/mirror.sp). The script
doc/hand_sizing/corners.sh runs it at the five sign-off corners, with the
kit's corner libraries and cap_typ, on the schematic without parasitics, and
doc/hand_sizing/turnon.sh runs the turn-on from the zero-current state. The
chosen sizes are listed below, widths as totals over the fingers.

======== ============== ========= ======== ======== ==============================
device   W (um)         L (um)    fingers  stack    reason
======== ============== ========= ======== ======== ==============================
M_REF    26             6         4        1        gm/ID 13 at tt, W L = 156 um2
M_OUT    26             6         4        1        equal to M_REF
M_CAS    61.25          1.75      7        1        W/L = 35, weak inversion
M_B      5.2            6         1        1        W_REF I_AUX / I_REF, eq. (11)
M_OS     5              6         1        2        V_DS(REF) near V_DSAT(REF)
M_BIAS   6.5            6         1        6        M_REF's finger, I_BIAS 0.5 uA
M_PD     20             2.5       10       1        unit finger of 2 um
M_PA     80             2.5       40       1        I_AUX = 4 I_BIAS
M_PS     2              2.5       1        1        I_OS = I_BIAS / 10
M_PU     0.15           10        1        8        cascode gate pull-up, 35 nA to 132 nA
C_OS     20 x 20        two units                   1.2 pF, seven times C_GG(B)
======== ============== ========= ======== ======== ==============================

The pull-ups M_PUR and M_PUO (gate at VSS, from VDD to gcr and gco) are a
change of the architecture, made for the turn-on of section 2.3 and reviewed
as recorded in doc/design_review.rst.

The table below gives the chosen sizes at each corner, from
``PDK=ihp-sg13g2 doc/hand_sizing/corners.sh`` at commit 40b9182. The
columns are V_DS(REF), V_GS(REF) - V_TH(REF), their difference, V_OS, gm/ID
of M_REF, the supply current with I_REF, the largest I_OUT error for V_OUT
from 0.35 V to VDD, R_OUT at 1 Hz and the overshoot after a 5 uA to 10 uA
step, as a share of the step.

======== ======= ======== ======== ====== ====== ======= ======= ======= ========
corner   V_DS    V_DSAT   track    V_OS   gm/ID  I_DD    error   R_OUT   overshoot
         (mV)    (mV)     (mV)     (mV)   (1/V)  (uA)    (%)     (MOhm)  (%)
======== ======= ======== ======== ====== ====== ======= ======= ======= ========
tt       120.9   114.7    6.2      172.6  13.06  14.49   0.100   79.6    2.58
ss_hot   157.6   151.2    6.4      123.9  9.56   14.36   0.119   63.6    3.58
ff_cold  98.2    94.9     3.3      190.9  16.58  14.69   0.092   94.2    2.14
ss_cold  96.6    99.2     -2.6     256.1  15.90  14.47   0.080   80.6    2.95
ff_hot   151.3   146.1    5.2      65.3   9.74   14.47   0.193   54.8    5.61
======== ======= ======== ======== ====== ====== ======= ======= ======= ========

Every figure meets its design target of the architecture's budget table at
every corner. V_DS(REF) stays 36 mV above the 60 mV limit and 42 mV below the
200 mV limit. The tt figure of 120.9 mV lies inside the 110 mV to 150 mV
target.

2 Runs that chose the sizes
===========================

2.1 Width of M_OS
-----------------

V_OS sets V_DS(REF) = V_GS(B) - V_OS, so the width of the M_OS stack moves
V_DS(REF) against V_DSAT(REF). The first trial used the review's two stacked
3 um by 6 um segments. The runs below used
``doc/hand_sizing/corners.sh "wos=3u"`` (and 5u, 8u) at commit b440140,
before the cascodes, the pmos lengths and the pull-ups of section 1 were
changed (cascodes 35 um by 1 um, pmos L = 1 um, no pull-ups).

======= =========================== =============== ============== ==============
W_OS    V_DS(REF) over corners      worst tracking  R_OUT worst    I_OUT error
(um)    (mV)                        (mV)            (MOhm)         worst (%)
======= =========================== =============== ============== ==============
3       76.1 to 130.4               28.7            27.0           0.330
5       94.9 to 156.0               4.5             45.9           0.219
8       113.2 to 180.6              32.6            71.4           0.170
======= =========================== =============== ============== ==============

At 3 um, V_OS sits about 25 mV high, M_REF runs below its V_DSAT and the
tracking misses its 25 mV limit at ss_cold. At 8 um, V_DS(REF) runs about
30 mV above V_DSAT(REF), which gains output resistance but fails the tracking
limit and leaves 19 mV of margin to the 200 mV limit at ss_hot. 5 um puts the
tracking within 5 mV at every corner.

2.2 Size of C_OS
----------------

The overshoot after the 5 uA to 10 uA step falls as C_OS grows against the
input capacitance of M_B (C_GG about 0.16 pF at tt, C_GD near 0.04 fF from
the model's operating point). Each value below is the largest of the five
corners, at ff_hot, from ``doc/hand_sizing/corners.sh "wc=..."`` at commit
b440140 (sizes as in section 2.1).

============== ============== ===================
unit side      C_OS a half    overshoot at ff_hot
(um)           (pF)           (%)
============== ============== ===================
10             0.3            9.11
16             0.77           7.30
20             1.2            6.79
============== ============== ===================

The 20 um unit leaves 3 % of margin to the 10 % limit for the parasitics
of the layout, at 800 um2 of MIM a half, far below the MIM.g limit of
5625 um2 for one device.

2.3 Turn-on from the zero-current state
---------------------------------------

With VDD ramped up while the reference is off, no current flows anywhere
and the cascode gates gcr and gco float near 0.19 V, so M_CASR is off when
I_REF turns on. I_REF then charges IN to about 0.65 V before M_BIAS pulls pb
down and I_AUX lifts the cascode gates, and M_OUT, whose gate is IN, conducts
several times I_REF for a few hundred ns. Larger cascodes and longer pmos
slowed the cascode gates and traded this turn-on overshoot against the step
overshoot of section 2.2, with results that changed by an order of magnitude
between neighbouring sizes. The pull-ups M_PU keep gcr and gco near VDD in
the zero state, so the cascodes conduct and IN is clamped by M_REF from the
start.

The table below gives the largest turn-on overshoot over the five corners,
from ``doc/hand_sizing/turnon.sh "PARAMS"`` at commit 40b9182 (pu_gate=1.5
turns the pull-ups off), and the largest step overshoot from corners.sh with
the same parameters.

================================ ========= ====================== ==================
cascode (W / L, um), pmos L      pull-ups  turn-on worst (%)      step worst (%)
================================ ========= ====================== ==================
35 / 1, 1 um                     off       23.32 at ss_cold       6.79 at ff_hot
52.5 / 1.5, 2 um                 off       562.89 at ss_cold      6.39 at ff_hot
61.25 / 1.75, 2.5 um             off       810.55 at ss_cold      6.22 at ff_hot
70 / 2, 2.5 um                   off       903.54 at ss_cold      6.79 at ff_hot
35 / 1, 1 um                     on        7.55 at ss_hot         5.99 at ff_hot
61.25 / 1.75, 2.5 um (chosen)    on        5.91 at ff_cold        5.61 at ff_hot
================================ ========= ====================== ==================

With the pull-ups, the chosen sizes give 3.37 % to 5.91 % over the corners,
and I_OUT lies within 0.21 uA of 10 uA 10 us after the step. Each pull-up
carries 35 nA to 132 nA in normal operation (ss_hot lowest, ff_cold
highest), which M_B sinks beside I_AUX, and V_X moves by about 2 mV.

2.4 Supply and bias
-------------------

Six stacked segments of M_REF's finger give I_BIAS from 0.461 uA to
0.471 uA over the corners in operating points of mirror.sp at commit
40b9182, and the supply current stays between 14.36 uA and 14.69 uA, below
the 15.2 uA sizing limit. The pmos devices use L = 2.5 um,
which slows the bias node pb at turn-on and gives the pmos copies more
output resistance.

3 Convergence
=============

At ss_cold the operating point failed to converge when I_REF was given as a
pulse source with no DC value: gmin stepping failed and ngspice fell back to
a transient operating point, which also failed. With a DC value on the
source, source stepping converged. The benches therefore give every source a
DC value, and the turn-on run of the startup bench starts from VDD = 0
rather than from an operating point of the zero-current state, where every
node floats.
