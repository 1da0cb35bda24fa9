===========================================
Power-up and supply events
===========================================

1 Scheme
========

Four parts order the two loops of the mirror at power-up and on supply
events. C_GO, on the output cascode gate gco alone, makes the output loop
slower than the reference loop, so the reference loop closes first when
I_REF turns on from zero (doc/design_review.rst, section 3). The clamp
M_CLAMP, an nmos diode from IN to gcr, lets the reference half regulate IN
while VDD is still off. The hold circuit keeps gco at VSS while OUT lies
below its range, so the output loop closes from below when the load
arrives. M_CGR, an nmos used as a gate capacitor on gcr, keeps gcr and x
from following a fast VDD edge. The parts are listed below with their
sizes in rgc_mirror_10u.

========== ======================= ======================= ==========================================
device     nets (d g s b)          W / L (um)              function
========== ======================= ======================= ==========================================
M_CLAMP    IN IN gcr VSS           1 / 5                   holds IN near 0.5 V to 0.65 V while VDD is 0
M_HP       hold pb VDD VDD         2 / 2.5                 pulls hold up with about 50 nA
M_HN       hold OUT VSS VSS        1 / 4                   pulls hold down once OUT passes its trip level
M_HSO      gco hold VSS VSS        0.5 / 2                 holds gco at VSS while hold is high
M_HSR      gcr VSS VSS VSS         0.5 / 2                 off twin of M_HSO, so both gates leak alike
M_CGR      VSS gcr VSS VSS         20 / 10, 2 fingers      gate capacitance on gcr
C_GO       gco VSS                 six 28 um units         slows gco against gcr (7.1 pF)
========== ======================= ======================= ==========================================

The size stage sizes the parts by rule and keeps their widths, so none
grows in area with I_REF. The clamp carries I_REF, so its length is
50 um uA / I_REF. M_HSO sinks I_AUX, so its length is 4 um uA / I_AUX.
M_HP copies 50 nA from M_PD, with L = 2.5 um, or a longer L at 0.3 um
width where that would be narrower. M_HN (1 um by 4 um) and M_CGR
(20 um by 10 um) are fixed. The C_GO rule is unchanged.

2 Operation
===========

While VDD is 0 and I_REF is already on, IN charges through the clamp into
gcr, M_CASR conducts, and M_REF carries I_REF. IN then sits near 0.5 V
(ff_cold) to 0.65 V (ss_cold) instead of at the reference rail. When VDD
arrives, pb dips only 10 mV to 32 mV below its value instead of 260 mV,
so the I_AUX sources never drive tens of uA into the cascode gates while
IN is high. In normal operation gcr lies 31 mV to 51 mV above IN, so the
clamp only leaks (2.4 nA from gcr into IN at ff_hot).

While OUT is low, M_HN is off, M_HP pulls hold up and M_HSO holds gco at
VSS, so M_CASO is off and gco cannot run to VDD. Without it, gco rails
while OUT is at 0, and when the load arrives y follows OUT up through
M_CASO until M_BO has pulled gco down. M_OUT sits at the edge of
saturation by design, so y 0.15 V above x gives +60 % or more. With the
hold, gco charges from VSS through M_PAO once OUT passes the trip level,
and I_OUT approaches its value from below.

When VDD falls by 0.24 V in 10 ns, pb lags, I_AUX drops for a while and
the cascode gates dip. x follows gcr down, IN cannot follow (it carries
about 2.5 pF of gate capacitance), so M_REF starves, IN rises and M_OUT
carries more, while y is held by C_GO. The gate capacitance of M_CGR
(about 200 um2 of gate) halves the dip of gcr. It is small beside C_GO,
so gco still rises later than gcr at turn-on.

The trip level on the
schematic is 0.05 V (ff_hot) to 0.28 V (ss_cold), or 0.29 V at ss_cold
with three sigma of mismatch on M_HN, below the 0.35 V floor of the
output range. Below it the output drops out.

3 Results
=========

The powerup testbench feeds IN from a kit pmos mirror on a rail of its
own at 1.32 V and measures the peak of I_OUT above 10 uA in four runs:
VDD ramping in 10 ns and in 1 us, 5 us after I_REF (the larger of the two
is reported), the supply of a kit pmos load diode on OUT ramping in 1 us,
20 us after VDD, and VDD stepping from 1.32 V to 1.08 V and back with
10 ns edges. The table below gives the worst figure of each row over the
five corners after extraction, before and after the change. Before is
``signoff run signoff/rgc_mirror_10u.toml --only spec`` on the layout of
commit 0269414 with the new testbench emitted into the working tree (not
committed in that state), after is the signoff run of ``make`` at commit
33a1df7.

================================ ========= ================= =================
row                              limit     before            after
================================ ========= ================= =================
iref_first_overshoot             10 %      527.8 % ff_cold   2.91 % ff_hot
late_load_overshoot              10 %      83.4 % ff_cold    8.12 % ff_hot
vdd_step_overshoot               10 %      11.78 % ff_cold   4.18 % ff_cold
rampon_overshoot                 10 %      5.39 % ff_cold    2.84 % ff_cold
turnon_overshoot                 10 %      1.66 % ff_hot     1.94 % ff_cold
early_turnon_overshoot           10 %      1.88 % ff_hot     1.94 % ff_cold
startup                          10 us     4.20 us ss_hot    4.91 us ss_hot
settling, 5 uA to 10 uA          stretch   800 to 3243 ns    796 to 1431 ns
settling, 10 uA to 5 uA          stretch   2470 to 4369 ns   1952 to 3819 ns
iout_error                       1 %       0.228 % ff_hot    0.358 % ff_hot
rout at 0.6 V                    20 MOhm   44.4 MOhm ff_hot  37.5 MOhm ff_hot
supply                           16 uA     14.46 uA ff_cold  14.51 uA ff_cold
================================ ========= ================= =================

The powerup testbench of commit 33a1df7 limited the time step to 1 ns.
Since commit 9748802 it limits it to 5 ns, which reads 2.95 % (ff_hot),
8.12 % (ff_hot) and 4.35 % (ff_cold) for the three new rows in the signoff
run of ``make`` at that commit, and runs four times faster.

The parts draw 48 nA to 55 nA of static current (the supply row, after
against before, at each corner), nearly all through M_HP, against the
0.3 uA allowed. Every row is met at every corner. C_GO stays at six
units, so the loop speed that it costs is not given back. The before
figures of the down step were taken with 5 us after the step, the after
figures with 10 us. The settling figures sit on a knife edge, because the
tail of each step peaks near the 1 % band.

The iout_error and rout rows moved because M_HN has its gate on OUT. Its
gate tunnelling current (6.3 nA at V_OUT 1.05 V, ff_hot) flows into OUT,
and the M_HSO and clamp leakages shift V(x) - V(y) by 85 uV at ff_hot. On
the schematic, R_OUT taken from the slope of the dc sweep falls near VDD
to 18.8 MOhm at ff_hot and 28.2 MOhm at ff_cold. The rout row is
specified at 0.6 V only, where it holds.

3.1 The 100 uA mirror
---------------------

The same scheme, sized by the same rules, holds at 100 uA. The clamp
becomes 1 um by 0.5 um, the hold switches 0.5 um by 0.2 um and M_HP
0.63 um by 0.8 um, and M_HN and M_CGR keep their sizes, so no part grows
in area. The power-up orders now run as three testbenches (powerup for
I_REF before VDD, lateload and vddstep), so a fault run simulates only the
order that it must fail. The table below gives the worst figure over the
five corners after extraction, from the signoff runs of both mirrors in ``make`` at commit 61d37d2.

================================ ========= ================= =================
row                              limit     10 uA             100 uA
================================ ========= ================= =================
iref_first_overshoot             10 %      2.95 % ff_hot     2.75 % ff_hot
late_load_overshoot              10 %      8.12 % ff_hot     7.21 % ff_hot
vdd_step_overshoot               10 %      4.35 % ff_cold    7.86 % ff_cold
rampon_overshoot                 10 %      2.84 % ff_cold    2.05 % ff_cold
turnon_overshoot                 10 %      1.94 % ff_cold    2.05 % ff_cold
early_turnon_overshoot           10 %      1.94 % ff_cold    2.05 % ff_cold
startup                          10 us     4.91 us ss_hot    0.96 us ss_cold
================================ ========= ================= =================

The scheme holds at 100 uA only because the cascodes keep their inversion
level. With the cascode length following the fourth root of the current
(51.66 um by 1 um, W/L of 52 at 100 uA) the first extracted 100 uA layout
gave 36.6 % at ff_cold and 28 % at ff_hot for I_REF before VDD. While VDD
ramps, gcr lies near VDD, the reference cascode in moderate inversion
cannot pass I_REF, M_REF sits in triode and IN stays high. As VDD rises
IN falls, and M_OUT copies the current that discharges IN, because gco
has risen as far as gcr. At 10 uA, C_GO holds gco back long enough. At
100 uA, M_PAO charges C_GO ten times faster, so only a cascode that
conducts I_REF at a low gcr, as the weak-inversion one does, keeps IN
near its final value. A guard device that pulls gco to x while IN lies far
above x brought the moderate cascode down to 7.4 %, but it leaked in
normal operation and slowed the 10 uA start-up, and it was dropped
(doc/design_review.rst, section 7). These trial figures come from
``signoff run signoff/NAME.toml --only drc,lvs,pex,spec`` on uncommitted
working trees before commit 61d37d2, and from a scratch harness on their
extracted netlists, which are not in the repository.

4 Attempts
==========

The study ran on edited copies of the schematic netlist of commit
0269414 with a scratch harness that was not committed: copies of the
powerup cases, the startup and the dc testbenches at the five corners (or
three for screening). The figures below can therefore not be rerun from
the repository. The attempts and their outcome are listed below. Figures
are the worst over the corners run.

=========================================== =============================================================
attempt                                     outcome
=========================================== =============================================================
C_GO removed                                c1 up to 3022 %, c2 122 %, vdd step 18 %, turn-on rows fail
nmos tying gco to gcr, gate on IN           100 % to 3000 % in c1: both cascodes open together and M_OUT
                                            copies the discharge of IN on top of I_REF
IN to gcr diode and a detector of IN above  c1 under 7.8 % with two C_GO units, but c2 96 % and rampon
gcr that holds gco low                      16.3 %, because the detector cannot see the last 10 mV to
                                            40 mV of IN
matched pmos clamp of gco to gcr            c2 26 % to 32 %, dc error 0.70 %: a subthreshold clamp needs
                                            gco 120 mV above gcr to sink I_AUX
nmos diode from gco to gcr                  c2 62 %: it clamps only a threshold above gcr
hold of gco while OUT is low (adopted)      c2 under 6.5 %, no change elsewhere
C_GO cut to two units with the hold         rampon up to 25.5 %, turn-on up to 23.9 %
equal capacitance on gcr and gco            vdd step 3.4 % at ff_cold, but c1 2059 % and turn-on 174 %
cascoded I_AUX sources                      vdd step 19.9 % against 18.3 % without C_GO, and the cascode
                                            sits at the edge of saturation at 1.08 V
delay pmos in the gate of M_PAO             with two C_GO units every row but c2 passes, and c2 rises to
                                            96 %
IN to gcr diode alone (adopted)             c1 under 3.3 %, every other row unchanged
C_GO of eight and ten units                 vdd step 8.3 % and 8.4 % at ff_cold against 8.1 % with six
a 20 um MIM unit from gcr to VSS            vdd step 4.6 % on the schematic, 6.7 % extracted at ff_cold,
                                            every other row held, but its bottom plate has no track in the
                                            cap channel of the layout
gate capacitor M_CGR on gcr (adopted)       vdd step 3.2 % on the schematic, every other row held
=========================================== =============================================================

The first build with the clamp and the hold alone gave 12.05 % for the
vdd_step row at ff_cold after extraction (11.68 % at ss_cold), because the
wiring of pb and the cascode gates raises the schematic figure of 8.1 %.
The gate capacitor on gcr was added for it.

5 Limits
========

The schematic figures of sections 2, 3 and 5 (trip level, R_OUT near VDD,
dip and power cycle) come from the review runs of doc/design_review.rst,
sections 6 and 7, on scratch copies of the schematics of commits 33a1df7
and 61d37d2, which are not in the repository.

* The output drops out below the trip level of M_HN (0.05 V to 0.28 V).
  A load that holds OUT near that level sets the hold chattering with
  periods of 0.3 us to 1.3 us (ss_cold, slow load ramp). I_OUT settles
  once OUT is back in range.
* A dip of VDD to 0.7 V with 10 ns edges gives +35 % at ff_cold, as it
  did before the change. No row covers it. With M_CGR the review of
  doc/design_review.rst, section 7, read at most 6.4 % at 10 uA and
  26.5 % at ff_cold at 100 uA (schematic, finding L2).
* A 2 us drop of VDD to 0 V, which gave +914 % before, gave +11 % at
  ff_cold and +5.7 % at ss_cold on the schematic before M_CGR. With
  M_CGR the same case reads 21.4 % at ss_cold at 10 uA and 8.3 % at
  ff_cold at 100 uA (schematic, section 7 of the review, finding L8).
* I_REF present before a slow VDD ramp fails at both currents: a 10 us
  ramp gives 10.4 % at ff_hot and a 100 us ramp 19.9 % at ff_cold at
  100 uA, and a 1 ms ramp 13.6 % at ff_cold at 10 uA (schematic). At VDD
  0.2 V to 0.4 V both loops are open and M_OUT copies M_REF in triode
  with y a few mV above x. The rows cover ramps of 10 ns and 1 us only.
* An interruption of I_REF of 20 ns to 50 ns gives up to 21.5 % at
  100 uA, and one of 0.2 us to 0.5 us up to 39.7 % at 10 uA (schematic).
  No row covers it.
* The leakages on gcr and gco are a fixed few nA, so the dc error at
  ff_hot grows as I_REF falls (0.37 % at 5 uA).

6 Output hold and swing
=======================

The hold of section 1 trips at the threshold of M_HN, an absolute level
on OUT, so it sets the low end of the output range and hunts under a
load that cannot supply the full current. Three own rows now measure
this on both mirrors, with testbenches emitted by rgcsize. They are
listed below.

====================== ============ ============================================================
row                    limit        testbench
====================== ============ ============================================================
vout_floor             200 mV       floor: dc sweep of V_OUT from 0 V to VDD in 5 mV steps; the
                                    lowest V_OUT above which I_OUT stays within 1 % of I_REF,
                                    interpolated between sweep points
starved_load_ripple    20 mV        starve: a kit pmos source on a rail of its own feeds 90 %,
                                    50 % and 10 % of I_REF into OUT, 200 us each with a 20 ns
                                    step limit; the largest peak-to-peak of V_OUT after 100 us
rout_top               20 MOhm,     ac: R_OUT at V_OUT = VDD - 50 mV
                       2 MOhm
====================== ============ ============================================================

6.1 Results with the present hold
---------------------------------

The table below gives the worst figure and its corner of each new row
after extraction, from ``signoff run`` of both mirrors on the layouts of
commit d5161c5, which this change leaves as they are. The runs shared
the machine with other simulations.

====================== ============ ======================== ========================
row                    limit        rgc_mirror_10u           rgc_mirror_100u
====================== ============ ======================== ========================
vout_floor             200 mV       289.9 mV ss_cold         289.7 mV ss_cold
starved_load_ripple    20 mV        861.8 mV ss_cold         575.2 mV ff_cold [1]_
rout_top               20, 2 MOhm   21.66 MOhm ff_hot        3.75 MOhm ff_hot
====================== ============ ======================== ========================

.. [1] At ss_cold the 100 uA run stops on a time step too small while the
   hold hunts. With reltol 5e-4 and trtol 1 the same deck reads 1010 mV
   there, in a run outside the testbench.

The floor of the 10 uA mirror reads 199.0, 156.4, 209.9, 289.9 and
145.7 mV at tt, ss_hot, ff_cold, ss_cold and ff_hot, that of the
100 uA mirror 201.9, 157.0, 219.7, 289.7 and 150.8 mV. R_OUT at the top
reads 21.7 and 32.6 MOhm at ff_hot and ff_cold at 10 uA, and 3.75 and
6.93 MOhm at 100 uA. These agree within one sweep step with the probe
of the same layouts that asked for the rows (200, 160, 210, 290 and
150 mV, 205, 160, 220, 290 and 155 mV, 21.7, 32.6, 3.75 and 6.93 MOhm).
The two rows that fail stand in signoff/pending.

6.2 A compliance hold that did not land
---------------------------------------

A hold whose trip follows the output's compliance was designed, sized
by rgcsize and laid out. ``signoff run`` of the 10 uA mirror and a run
of the spec group alone on the extracted 100 uA mirror found rows missed
after extraction on both, so it was not committed. Its design and the
reasons are recorded here for the next attempt.

A comparator senses y against x with a pmos pair whose x side is four
times wider, into an nmos mirror of ratio three, so its output rises
once y falls n U_T ln 12 below x (75 mV at tt) and, with the load diode
widened while held, falls again at n U_T ln 4 (42 mV). Because y at a
given load current is the same whether the hold is engaged or not, the
decision cannot hunt under a current-source load. A gain stage and three
inverters drive the switches. While held, M_PAO and M_BO are switched
off gco and gco is tied weakly to gcr (a 0.5 um by 83 um uA / I_REF
device), so the output half works as a plain cascode of the reference
half and still sinks current, and gco rises slowly at turn-on as before.
The reference half carries the same switches, always on, and a tie cell
whose pull-up takes its gate from x drives their gates. The hold took 23
devices in place of four.

The table below gives the worst figure of each row on the schematic of
both mirrors and after extraction of the 10 uA mirror.

========================= ========= ====================== ====================== ======================
row                       limit     10 uA, schematic       100 uA, schematic      10 uA, extracted
========================= ========= ====================== ====================== ======================
vout_floor                200 mV    151.2 mV ss_hot        153.0 mV ss_hot        1080 mV ss_cold
starved_load_ripple       20 mV     0.0005 mV              0.000001 mV            0.001 mV
rout_top                  20, 2     60.6 MOhm ff_hot       4.17 MOhm ff_hot       61.8 MOhm ff_hot
late_load_overshoot       10 %      8.80 % ff_cold         7.67 % ff_cold         14.30 % ff_cold
startup                   10 us     4.88 us ss_cold        2.44 us ss_cold        11.03 us ss_cold
iref_first_overshoot      10 %      3.38 % ff_hot          5.41 % tt              7.11 % ff_cold
vdd_step_overshoot        10 %      5.60 % ff_cold         6.26 % ff_cold         8.13 % ff_cold
iout_error                1 %       0.304 % ff_hot         0.346 % ff_hot         0.303 % ff_hot
========================= ========= ====================== ====================== ======================

The schematic figures come from the emitted testbenches run with
ngspice at the five corners on the netlists that xschem wrote from the
emitted schematics, the extracted ones from ``signoff run
signoff/rgc_mirror_10u.toml`` on the built layout. Neither the design
nor these runs are in the repository.

The run of the spec group on the extracted 100 uA mirror (``signoff run
signoff/rgc_mirror_100u.toml --only spec``) found no operating point at
ss_cold (ngspice: transient op failed, time step too small), so the op,
ac and predict testbenches gave no value there; vout_floor read 1080 mV
at ss_cold, and the starve testbench gave no value at ff_cold and
ss_cold. Its power-up rows were met there (late_load_overshoot 9.56 % at
ff_hot, startup 3.00 us at ss_cold, iref_first_overshoot 8.08 % at tt).

Three mechanisms set the extracted misses of the 10 uA mirror.

* At the release edge M_PAO returns from triode to saturation. On the
  schematic its gate charge pulls pb down by 14 mV, and its drain node,
  held near VDD while cut, dumps its charge into gco. On the layout the
  release then lifts y up to 30 mV above x for about 0.1 us, which gives
  the late_load figure of 14.3 % at ff_cold.
* During start-up x stays near 0.34 V for several microseconds while
  the reference loop settles, y lags, and the output stays held until
  about 6 us at ss_cold. It then lags x by 10 mV, so I_OUT enters its
  1 % band only at 11.0 us.
* Two separate switches take M_PAO and M_BO off gco. A dc solution with
  both half open and the tie weak leaves gco floating low, y low and the
  comparator in its linear range. Such a solution is an unstable
  equilibrium (a transient started from it returns to the released
  state), but the dc sweep of the floor testbench follows it from the
  release point up to VDD at ss_cold. A slow transient ramp of V_OUT
  reads the floor correctly (110 mV at ss_cold) when the time step is
  bounded (100 ns at 10 uA, 32 ns at 100 uA) and reltol and trtol are
  tightened, and aborts otherwise.

The attempts that led to this design are listed below, with the figure
that decided each. Figures are of the 10 uA schematic at the five
corners unless stated.

=============================================== ============================================================
attempt                                         outcome
=============================================== ============================================================
comparator hold, gco tied strongly to gcr,      a stable dc state half engaged at ss_cold (V_OUT 1.08 V,
M_PAO cut, no hysteresis                        I_OUT 75 %)
hysteresis by widening the load diode           floor 100 mV to 165 mV, but 138 mV peak to peak at 90 % load
                                                (ss_cold): the tie carries M_BO's current out of gcr and x
                                                moves 15 mV to 20 mV with the hold
M_BO switched off gco as well                   no ripple at any load, but turn-on up to 311 % and
                                                iref_first up to 312 %: a strong tie makes gco follow gcr
weak tie, 0.3 um wide, 2 um to 10 um long       2 um: turn-on 10.8 % at ff_cold; 10 um: start-up 20 us;
                                                5 um: every power-up row within 5.6 %, late_load up to 9.0 %
gco tied to IN instead of gcr                   held 17 mV to 38 mV under its regulated value; start-up
                                                11.1 us at ss_cold, because y follows IN while x is high
gco tied to both gcr and IN                     turn-on 16 % at ff_cold
M_OSO's source moved from y to x while held     late_load 4.9 % to 8.2 %, but the C_OS charge kicks x at
                                                each hold edge and the hold chatters on a slow V_OUT ramp
M_PAO's drain dumped to VSS while held          late_load 6.8 % at ff_hot, but a half-engaged dc solution
                                                at tt (iout_error 20 %)
comparator nmos 1 um to 3 um by 2 um            at ff_hot the 3 um mirror device carried 40 nA at V_GS =
                                                8 mV, as much as the pair delivered, and the comparator
                                                output stayed low while held; 0.5 um to 1.5 um by 10 um
                                                mended it
cross-coupled tie cell for the always-on twins  with I_REF before VDD it starts in its other state
                                                (iref_first 850 % at ss_cold); a diode tie floats (124 %)
one switch between the amplifier and gco        partial states are safe, but turn-on 16 % and late_load 17 %
switches at the sources of M_PAO and M_BO       power-up rows from 17 % to 66 %
active clamp of gco above gcr, one stage        its sink conducts in normal operation (iout_error 4 % to
                                                16 %)
engage only while gco is above gcr              start-up within 4.6 us, but late_load 50 % to 60 % and a
                                                half-engaged dc solution at 100 uA
=============================================== ============================================================

A next design has to keep M_PAO in saturation across the hold edges,
take the amplifier off gco in one step or order every partial state so
that it lifts y, keep every nmos of a 50 nA circuit narrow and long, and
hold the output only while its loop is railed, without losing the late
load case.
