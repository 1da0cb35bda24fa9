=====================================
Hand sizing of rgc_mirror_10u
=====================================

These hand sizes were the first design of the block. They were replaced by the
sizes of ``rgcsize size`` (doc/rgcsize.rst, section 5), which keeps their rules
for the cascodes, the pmos mirror and both capacitors. The record stays for the
runs that chose those rules and the power-up scheme.

1 Sizes
=======

The sizes of designs/rgc_mirror_10u/sizes.tcl were first chosen by hand from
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
M_PS     8              2.5       4        4        I_OS = I_BIAS / 10, 80 um2
C_OS     20 x 20        two units                   1.2 pF a half, seven times C_GG(B)
C_GO     28 x 28        six units                   7.1 pF on gco alone, section 2.3
======== ============== ========= ======== ======== ==============================

C_GO, from the output cascode gate gco to VSS, is a change of the
architecture, made for the power-up cases of section 2.3 and recorded with
its review in doc/design_review.rst.

The table below gives the chosen sizes at each corner, from
``PDK=ihp-sg13g2 doc/hand_sizing/corners.sh`` at commit 9a731df. The
columns are V_DS(REF), V_GS(REF) - V_TH(REF), their difference, V_OS, gm/ID
of M_REF, the supply current with I_REF, the largest I_OUT error for V_OUT
from 0.35 V to VDD, R_OUT at 1 Hz and the overshoot after a 5 uA to 10 uA
step, as a share of the step.

======== ======= ======== ======== ====== ====== ======= ======= ======= ========
corner   V_DS    V_DSAT   track    V_OS   gm/ID  I_DD    error   R_OUT   overshoot
         (mV)    (mV)     (mV)     (mV)   (1/V)  (uA)    (%)     (MOhm)  (%)
======== ======= ======== ======== ====== ====== ======= ======= ======= ========
tt       119.3   115.0    4.3      172.0  13.00  14.36   0.105   75.7    1.30
ss_hot   155.9   151.5    4.4      124.2  9.52   14.30   0.124   61.1    1.45
ff_cold  95.9    95.3     0.6      189.9  16.45  14.45   0.101   86.2    1.20
ss_cold  95.8    99.3     -3.5     255.3  15.86  14.36   0.083   78.5    1.29
ff_hot   149.0   146.6    2.4      65.7   9.69   14.38   0.200   51.9    1.48
======== ======= ======== ======== ====== ====== ======= ======= ======= ========

Every figure meets its design target of the architecture's budget table at
every corner. V_DS(REF) stays 35 mV above the 60 mV limit and 44 mV below the
200 mV limit. The tt figure of 119.3 mV lies inside the 110 mV to 150 mV
target.

A Monte Carlo of 100 samples at tt with the kit's mismatch models
(``doc/hand_sizing/mismatch.sh 100`` at commit 3b801a1, unchanged since) gives a sigma of
0.602 % for 100 I_OUT / I_REF and 1.191 mV for V_X - V_Y. M_PS was a single
2 um finger before (I_OS mismatch moved V_OS directly), which gave 0.640 %
and 1.483 mV with the same script on mirror.sp of commit 40b9182. The pair
term of M_REF and M_OUT alone is about 0.55 %, so the 0.6 % target is met
with almost no margin.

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

2.3 Power-up and turn-on
------------------------

When I_REF arrives before the bias has lifted the cascode gates, the
reference loop is open: M_CASR is off, and I_REF charges IN up to about
0.65 V. This happens with the reference on during the VDD ramp, or with
I_REF turned on from the zero-current state, where no I_AUX flows and gcr
and gco float near 0.19 V. When the bias then lifts both cascode gates at
the same rate, M_OUT, whose gate is IN, conducts several times I_REF until
the reference loop has discharged IN. C_GO slows gco alone, so the reference
loop closes and IN settles before M_CASO conducts.

The runs below used ``doc/hand_sizing/startup_cases.sh mirror.sp PARAMS``
at commit 9a731df, with gear integration (the trapezoidal method lets
i(vout) ring from step to step and reads up to 0.7 % high). Each case gives
the peak of I_OUT above 10 uA in percent. The ramp cases have the reference
on from the start, and the wait cases turn I_REF on that long after a 1 us
ramp. With ``wgo=2u`` the six C_GO units shrink to 2 um by 2 um (36 fF in
all), which stands for the design without C_GO. No ordering is then safe, as
the table below shows.

============== ======== ======== ======== ======== ========
case           tt       ss_hot   ff_cold  ss_cold  ff_hot
============== ======== ======== ======== ======== ========
ramp_1us_on    373.2    185.2    534.3    575.8    96.1
ramp_10ns_on   145.3    118.2    126.1    758.5    64.7
ramp_10us_on   1.2      0.7      8.9      9.0      1.5
wait_0.2us     119.4    101.0    112.4    757.7    39.7
wait_9us       198.0    37.1     73.1     743.4    14.5
============== ======== ======== ======== ======== ========

With the chosen C_GO of six 28 um units (no parameter), every case stays
at or below 2.4 %, as the table below shows. Most of what remains is the
static error of the kit pmos feed, which settles at 10.05 uA to 10.20 uA
(turnon.sh, same commit).

============== ======== ======== ======== ======== ========
case           tt       ss_hot   ff_cold  ss_cold  ff_hot
============== ======== ======== ======== ======== ========
ramp_1us_on    1.5      1.4      2.2      0.8      2.4
ramp_10ns_on   1.5      1.5      2.3      0.8      2.4
ramp_10us_on   1.5      1.2      2.2      0.8      1.6
wait_0.2us     1.5      1.4      2.3      0.8      2.3
wait_9us       1.5      1.3      2.3      0.8      2.1
============== ======== ======== ======== ======== ========

The fix rests on gco charging much more slowly than gcr, whose own
capacitance is about 0.41 pF at ff_cold, so capacitance added to gcr by the
layout eats the margin. With the ideal probe ``cgr_test`` on gcr, 300 fF
still gave 2.3 % at worst, and 500 fF gave 12.1 % at ff_cold for the 10 ns
ramp and for the 0.2 us wait (same script and commit). A sixth unit was
added for this margin, because five units failed the review's cap_bcs case
with 150 fF on gcr (doc/design_review.rst, section 3).

Smaller units leave the 1 us ramp with the reference on as the worst case,
from the same script and commit: ``wgo=16u`` (six units, 2.3 pF) gave
23.9 % at ff_cold and 21.6 % at ss_cold after a 9 us wait, ``wgo=20u``
(3.6 pF) gave 10.9 % at ff_cold, and ``wgo=23u`` (4.8 pF) gave 5.8 %. The
same capacitor on both cascode gates
(``doc/hand_sizing/startup_cases.sh attempts/both_gates.sp``, five units a
gate) gave 183.4 % to 597.3 % for the 1 us ramp and up to 867.9 % after a
9 us wait, so the asymmetry of C_GO is what makes the fix work.

2.4 Attempts before C_GO
------------------------

Three other fixes were tried before C_GO, and none was kept.

1. Larger cascodes and longer bias pmos slowed both cascode gates and traded
   the turn-on from the zero state against the step overshoot of section
   2.2. From ``doc/hand_sizing/turnon.sh "PARAMS"`` at commit 40b9182 with
   the pull-ups held off, the worst turn-on after a 9 us wait was 23.32 %
   (cascode 35 um by 1 um, pmos L = 1 um), 562.89 % (52.5 by 1.5, L = 2 um),
   810.55 % (61.25 by 1.75, L = 2.5 um) and 903.54 % (70 by 2, L = 2.5 um),
   all at ss_cold.
2. Weak pull-ups from VDD to gcr and gco (pmos stacks of eight 0.15 um by
   10 um segments, gate at VSS) held the cascode gates high in the zero
   state. They met the turn-on after a 9 us wait (5.91 % worst from
   ``doc/hand_sizing/turnon.sh`` at commit 40b9182) but lifted gcr at about
   30 mV/us, so I_REF turned on 0.2 us after the ramp still gave 352.0 % at
   ss_cold and the 1 us ramp with the reference on 675.7 %
   (``doc/hand_sizing/startup_cases.sh`` at commit a422475). Their 35 nA to
   132 nA also upset eq. (11). The review of that change is
   recorded in doc/design_review.rst, section 2.
3. A pull-up switched by the bias state
   (doc/hand_sizing/attempts/switched_pullup.sp) gave 26.7 % to 173.0 % for
   the 1 us ramp with the reference on and 68.1 % to 314.7 % after a 9 us
   wait, from ``doc/hand_sizing/startup_cases.sh
   attempts/switched_pullup.sp`` at commit 8796903.

2.5 Supply and bias
-------------------

Six stacked segments of M_REF's finger give I_BIAS from 0.463 uA to
0.474 uA over the corners in operating points of mirror.sp at commit
8796903, and the supply current stays between 14.30 uA and 14.45 uA
(section 1), below the 15.2 uA sizing limit. The pmos devices use
L = 2.5 um, which gives the pmos copies more output resistance and slows the
bias node pb at turn-on.

3 Convergence
=============

At ss_cold the operating point failed to converge when I_REF was given as a
pulse source with no DC value: gmin stepping failed and ngspice fell back to
a transient operating point, which also failed. With a DC value on the
source, source stepping converged. The benches therefore give every source a
DC value, and the turn-on run of the startup bench starts from VDD = 0
rather than from an operating point of the zero-current state, where every
node floats.

4 Cross-check with the sign-off benches
=======================================

The hand runs use their own decks, so they were compared once with the
emitted testbenches on the schematic netlist at tt. The testbench figures
come from ``signoff sim signoff/rgc_mirror_10u.toml BENCH --schematic
--corner tt --samples 0`` at commit c82ef45, and the hand figures from
corners.sh, turnon.sh and startup_cases.sh at commit 9a731df, whose deck
holds the same sizes. The table below lists both.

===================================== ============== ===================
figure                                hand run       emitted testbench
===================================== ============== ===================
V_DS(REF) (mV)                        119.3          119.26
I_DD (uA)                             14.36          14.359
I_OUT error, 0.35 V to VDD (%)        0.105          0.10522
R_OUT (MOhm)                          75.7           75.68
step overshoot (%)                    1.30           1.1844
turn-on after 9 us (%)                1.50           1.4965
turn-on after 0.2 us (%)              1.5            1.5016
1 us ramp with the reference on (%)   1.5            1.4871
===================================== ============== ===================

The operating-point, DC and AC figures agree to the printed digits. The
step overshoot differs by 0.12 points, because the hand run uses a 2 ns time
step and the tran testbench 1 ns. The 30-sample Monte Carlo of ``make`` at
commit c82ef45 gave a sigma of 0.701 % on the extracted netlist, against
0.602 % from 100 samples by hand on the schematic. A 30-sample sigma has a
relative spread of about 13 %, so the two lie 1.2 spreads apart.
