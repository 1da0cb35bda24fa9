=====================================
Hand sizing of rgc_mirror_10u
=====================================

1 Sizes
=======

The sizes of designs/rgc_mirror_10u/sizes.tcl were chosen by hand from
ngspice operating points, DC sweeps, AC and step runs of a parameterised copy
of the mirror (doc/hand_sizing/mirror.sp). The script
doc/hand_sizing/corners.sh runs it at the five sign-off corners, with the
kit's corner libraries and cap_typ, on the schematic without parasitics. The
chosen sizes are listed below, widths as totals over the fingers.

======== ============== ========= ======== ======== ==========================
device   W (um)         L (um)    fingers  stack    reason
======== ============== ========= ======== ======== ==========================
M_REF    26             6         4        1        gm/ID 13 at tt, W L = 156 um2
M_OUT    26             6         4        1        equal to M_REF
M_CAS    35             1         4        1        W/L = 35, weak inversion
M_B      5.2            6         1        1        W_REF I_AUX / I_REF, eq. (11)
M_OS     5              6         1        2        V_DS(REF) near V_DSAT(REF)
M_BIAS   6.5            6         1        6        M_REF's finger, I_BIAS 0.5 uA
M_PD     20             1         10       1        unit finger of 2 um
M_PA     80             1         40       1        I_AUX = 4 I_BIAS
M_PS     2              1         1        1        I_OS = I_BIAS / 10
C_OS     20 x 20        two units                   1.2 pF, seven times C_GG(B)
======== ============== ========= ======== ======== ==========================

The table below gives the chosen sizes at each corner, from
``PDK=ihp-sg13g2 doc/hand_sizing/corners.sh`` at commit b440140. The
columns are V_DS(REF), V_GS(REF) - V_TH(REF), their difference, V_OS, gm/ID
of M_REF, the supply current with I_REF, the largest I_OUT error for V_OUT
from 0.35 V to VDD, R_OUT at 1 Hz and the overshoot after a 5 uA to 10 uA
step, as a share of the step.

======== ======= ======== ======== ====== ====== ======= ======= ======= ========
corner   V_DS    V_DSAT   track    V_OS   gm/ID  I_DD    error   R_OUT   overshoot
         (mV)    (mV)     (mV)     (mV)   (1/V)  (uA)    (%)     (MOhm)  (%)
======== ======= ======== ======== ====== ====== ======= ======= ======= ========
tt       118.6   115.1    3.5      172.8  12.98  14.39   0.126   63.0    3.97
ss_hot   156.0   151.5    4.5      124.1  9.52   14.33   0.144   52.2    4.74
ff_cold  95.1    95.4     -0.4     191.0  16.41  14.50   0.122   70.7    3.97
ss_cold  94.9    99.5     -4.5     256.2  15.81  14.39   0.101   64.3    4.56
ff_hot   149.6   146.5    3.1      65.8   9.70   14.43   0.219   45.9    6.79
======== ======= ======== ======== ====== ====== ======= ======= ======= ========

Every figure meets its design target of the architecture's budget table at
every corner. V_DS(REF) stays 35 mV above the 60 mV limit and 44 mV below the
200 mV limit. The tt figure of 118.6 mV lies inside the 110 mV to 150 mV
target.

2 Runs that chose the sizes
===========================

2.1 Width of M_OS
-----------------

V_OS sets V_DS(REF) = V_GS(B) - V_OS, so the width of the M_OS stack moves
V_DS(REF) against V_DSAT(REF). The first trial used the review's two stacked
3 um by 6 um segments. The runs below used
``doc/hand_sizing/corners.sh "wos=3u"`` (and 5u, 8u) at commit b440140, with
every other size as in section 1.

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
corners, at ff_hot, from ``doc/hand_sizing/corners.sh "wc=..."``.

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

2.3 Supply and bias
-------------------

Six stacked segments of M_REF's finger give I_BIAS from 0.50 uA to 0.52 uA
over the corners in these runs, and the supply current stays between
14.33 uA and 14.50 uA, below the 15.2 uA sizing limit. The pmos devices use
L = 1 um, where V_SD of M_PA stays above 0.66 V at every corner.

3 Convergence
=============

At ss_cold the operating point failed to converge when I_REF was given as a
pulse source with no DC value: gmin stepping failed and ngspice fell back to
a transient operating point, which also failed. With a DC value on the
source, source stepping converged. The benches therefore give every source a
DC value.
