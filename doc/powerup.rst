===========================================
Power-up and supply events
===========================================

1 Scheme
========

Four parts order the two loops of the mirror at power-up and on supply
events. C_GO, on the output cascode gate gco alone, makes the output loop
slower than the reference loop, so the reference loop closes first when
I_REF turns on from zero (Design review findings, section 3). The clamp
M_CLAMP, an nmos diode from IN to gcr, lets the reference half regulate IN
while VDD is still off. The output hold clamps gco to a diode near its
regulated level once y has fallen well below x, so gco cannot rail while
OUT lies below its compliance and the output still sinks current
(section 6.3). M_CGR, an nmos used as a gate capacitor on gcr, keeps gcr
and x from following a fast VDD edge. The parts are listed below with
their sizes in rgc_mirror_10u.

========== ======================= ======================= ==========================================
device     nets (d g s b)          W / L (um)              function
========== ======================= ======================= ==========================================
M_CLAMP    IN IN gcr VSS           1 / 5                   holds IN near 0.5 V to 0.65 V while VDD is 0
M_HSEN     hsense gbr y VSS        2 / 7.15, stack of 3    senses y against x through V_OS of gbr
M_HTW      x gbo x VSS             4.29 / 10               loads gbo as M_HSEN loads gbr
M_HP       hsense pb VDD VDD       7.2 / 2.5               pulls hsense up with about 180 nA
M_HIN      hold hsense VSS VSS     0.3 / 10, stack of 3    slow pull-down of hold (release)
M_HIP      hold hsense VDD VDD     0.3 / 2                 pull-up of hold (engage)
M_HC       VSS hold VSS VSS        5 / 5                   gate capacitance on hold
M_HS       gco hold hz VSS         1.58 / 1.6              clamps gco to hz while hold is high
M_HD       hz hz VSS VSS           2.04 / 1.75             diode near the regulated gco at I_AUX
M_CGR      VSS gcr VSS VSS         20 / 10, 2 fingers      gate capacitance on gcr
C_GO       gco VSS                 six 28 um units         slows gco against gcr (7.1 pF)
========== ======================= ======================= ==========================================

The size stage sizes the parts by rule, and none grows in area with
I_REF. The clamp carries I_REF, so its length is 50 um uA / I_REF. The
rules of the hold parts are given in section 6.3. M_CGR (20 um by 10 um)
is fixed, and the C_GO rule is unchanged.

2 Operation
===========

While VDD is 0 and I_REF is already on, IN charges through the clamp into
gcr, M_CASR conducts, and M_REF carries I_REF. IN then sits near 0.5 V
(ff_cold) to 0.65 V (ss_cold) instead of at the reference rail. When VDD
arrives, pb dips only 10 mV to 32 mV below its value instead of 260 mV,
so the I_AUX sources never drive tens of uA into the cascode gates while
IN is high. In normal operation gcr lies 31 mV to 51 mV above IN, so the
clamp only leaks (2.4 nA from gcr into IN at ff_hot).

While OUT is low, y follows it down, M_HSEN outruns M_HP and hold rises,
so M_HS clamps gco to M_HD near its regulated level and gco cannot run
to VDD. Without the clamp, gco rails while OUT is at 0, and when the load
arrives y follows OUT up through M_CASO until M_BO has pulled gco down.
M_OUT sits at the edge of saturation by design, so y 0.15 V above x gives
+60 % or more. With the clamp, y rises only to about x as the load
arrives, and the clamp lets go some 0.3 us later (section 6.3).

When VDD falls by 0.24 V in 10 ns, pb lags, I_AUX drops for a while and
the cascode gates dip. x follows gcr down, IN cannot follow (it carries
about 2.5 pF of gate capacitance), so M_REF starves, IN rises and M_OUT
carries more, while y is held by C_GO. The gate capacitance of M_CGR
(about 200 um2 of gate) halves the dip of gcr. It is small beside C_GO,
so gco still rises later than gcr at turn-on.


3 Results
=========

The powerup testbench feeds IN from a kit pmos mirror on a rail of its
own at 1.32 V and measures the peak of I_OUT above 10 uA in four runs:
VDD ramping in 10 ns and in 1 us, 5 us after I_REF, into a kit pmos load
diode whose supply is up before VDD (the larger of the two is reported),
the supply of that load diode ramping in 1 us, 20 us after VDD, and VDD
stepping from 1.32 V to 1.08 V and back with 10 ns edges, after VDD and
the diode's supply have risen together. The table below gives the worst
figure of each row over the five corners after extraction, before and
after the change. Before is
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

* With the hold of commit 33a1df7 the output dropped out below the trip
  level of M_HN (0.05 V to 0.28 V), and a load that held OUT near that
  level set the hold chattering. Section 6.3 gives the hold that replaced
  it.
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
* A pmos diode load on VDD itself holds OUT below the compliance while
  VDD rises, and the power-up overshoot then exceeds the bound of the
  rows. It fails at 100 uA with I_REF on before a 1 us ramp (after
  extraction). No row covers it.
* An interruption of I_REF of 20 ns to 50 ns gives up to 21.5 % at
  100 uA, and one of 0.2 us to 0.5 us up to 39.7 % at 10 uA (schematic).
  No row covers it.
* The leakages on gcr and gco are a fixed few nA, so the dc error at
  ff_hot grows as I_REF falls (0.37 % at 5 uA).

6 Output hold and swing
=======================

The hold of commit d5161c5 (M_HP, M_HN with its gate on OUT, M_HSO and
its twin M_HSR) tripped at the threshold of M_HN, an absolute level on
OUT, so it set the low end of the output range and hunted under a load
that cannot supply the full current. Three own rows measure this on both
mirrors, with testbenches emitted by rgcsize. They are listed below.
Sections 6.1 and 6.2 record that hold and a first replacement that did
not land, and section 6.3 the compliance hold that replaced it.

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

6.3 Compliance hold
-------------------

The hold compares y with x and clamps gco while the output has run out
of headroom. M_HSEN is a stack from gbr to y, scaled from the M_OS stack
so that it carries 20 nA at y = x. Because gbr lies one V_OS above x, its
current grows as exp((x - y) / n U_T) when y falls, and it outruns the
pull-up M_HP (180 nA copied from M_PD) once

    x - y > n U_T ln(I_HP / I_HSEN(y = x)),

which is n U_T ln 9 by rule. hsense then falls, the inverter M_HIP and
M_HIN raises hold, and M_HS clamps gco to the diode M_HD. M_HD is M_CAS at
the same length with W/L scaled to I_AUX and divided by six, so its V_GS
at I_AUX lies near the regulated gco. With OUT at 0 V the held gco lies
2 mV above to 8 mV below the regulated gco at V_OUT 0.6 V in the 10 uA
mirror, and 5 mV to 23 mV below it in the 100 uA mirror, over the five
corners (operating points of the netlists that ``make netlist`` writes
at commit e19cb48, in a scratch run),
so y rises only to about x when the load arrives.
The output amplifier stays on gco, and the clamp only sinks, so gco
cannot rail while OUT is low and the output works as a plain cascode
that still sinks current. The parts and their nets are in the table of
section 1.

The decision depends on y alone at a given x, and y at a given load
current is the same whether the clamp is engaged or not, so a starved
load cannot make the hold hunt. The trip lies well below the y at which
the mirror still carries 90 % of I_REF (x - 20 mV to x - 30 mV). No gate
of the hold sits on OUT.

Two details follow from the review of this change (Design review
findings, section 9). The pull-down of hold is M_HIN, a 0.3 um by 30 um
stack, into the gate capacitance of M_HC, so hold falls through VDD / 2
0.3 us to 0.4 us after hsense has risen (the late-load testbench on the
10 uA netlist of commit e19cb48 at tt, ss_cold and ff_hot, in a scratch
run that wrote the node waveforms). When the load
arrives, y rises to x faster than gbo
follows through C_OS, and a clamp that let go at once gave 9.8 % to
12.1 % of late-load overshoot at 10 uA. M_HTW, a device of the gate area
of M_HSEN from gbo to x, loads the output offset generator as M_HSEN
loads the reference one, so both start alike. Without it start-up took
up to 11.0 us.

The sizing rules are listed below (rule names of rgcsize). None grows in
area with I_REF.

===================== ========= ===================================================
rule                  value     part
===================== ========= ===================================================
hold_sense_na         20        M_HSEN at y = x: W/L of the M_OS stack times
                                20 nA / I_OS, 2 um wide (hold_sense_w_um)
hold_trip_ratio       9         M_HP at the length of M_PD, W/L of M_PD times
                                9 x 20 nA / I_BIAS
hold_switch_um2       2.5       M_HS, 2.5 um2 of gate at W/L = I_AUX / 2 uA
                                (hold_switch_ua)
hold_diode_ratio      6         M_HD at the length of M_CAS, W/L of M_CAS times
                                I_AUX / I_REF / 6
hold_inverter_um      0.3 2     M_HIP
hold_release_um       0.3 30    M_HIN, a stack of three 10 um segments
hold_cap_um           5 5       M_HC
===================== ========= ===================================================

M_HTW takes the gate area of M_HSEN at a length of 10 um. In
rgc_mirror_100u M_HSEN is two segments of 2 um by 8.1 um, M_HTW 3.24 um
by 10 um, M_HP 2.28 um by 0.8 um, M_HS 5 um by 0.5 um and M_HD
6.45 um by 0.55 um.

The trip level is compared below with the hand calculation above. n U_T
is taken as one over the largest gm/ID of a 2 um by 8 um nmos in the
tables of rgcsize at their largest V_DS (``make tables``), I_HP as
180 nA, and I_HSEN(y = x) from an operating point at V_OUT 0.6 V. The
simulated figure is x - y where hold crosses VDD / 2 in a dc sweep of
V_OUT from 0 V in 0.5 mV steps. Both ran with ngspice on the netlists
that ``make netlist`` writes at commit 33cc0e1 (the same as at e19cb48),
with scratch testbenches that are not in the repository.

======== ======== ============== ============== ============== ============== ==============
corner   n U_T    I_HSEN 10 uA   10 uA, hand    10 uA, sim     100 uA, hand   100 uA, sim
======== ======== ============== ============== ============== ============== ==============
tt       31.4 mV  12.5 nA        83.8 mV        101.9 mV       69.3 mV        91.5 mV
ss_hot   42.5 mV  13.7 nA        109.5 mV       133.2 mV       89.5 mV        114.4 mV
ff_cold  24.5 mV  12.1 nA        66.1 mV        79.9 mV        56.5 mV        77.8 mV
ss_cold  24.5 mV  10.1 nA        70.6 mV        88.7 mV        50.4 mV        70.6 mV
ff_hot   44.8 mV  17.2 nA        105.2 mV       119.3 mV       96.0 mV        116.8 mV
======== ======== ============== ============== ============== ============== ==============

I_HSEN(y = x) of the 100 uA mirror reads 19.8, 21.9, 17.9, 23.0 and
21.1 nA in the same order. The simulated trip lies 14 mV to 24 mV further
below x than the hand calculation at every corner, and the cause of that
offset was not traced. The comparison therefore catches a factor of 2 in
n U_T and a swapped sense of the comparison, but not a factor of 2 in
one of the two currents, which moves the trip by only n U_T ln 2 (17 mV
to 31 mV).

The attempts that led to this design are listed below with the figure
that decided each. They ran with ngspice at the five corners, with the
emitted testbenches of commit ff77868, on edited copies of its schematic
netlists and, from the plain diode clamp on, on the netlists that ``make
netlist`` wrote from the working tree and edited copies of them, through
a scratch harness that is not in the repository. Figures are of the 10 uA
mirror unless stated.

=============================================== ============================================================
attempt                                         outcome
=============================================== ============================================================
sense as a copy of M_BO on gbo, amplifier moved half-engaged dc states: I_OUT 45 % at V_OUT 0.6 V in the
onto its own node and switched to gco, that     floor sweep at tt, and 63 % at the operating point at
node pulled to VSS while held, gco tied to gcr  ss_cold
the same, the amplifier node left to rise       floor 94 mV to 152 mV, but late load 12.7 % at ff_cold
while held
the same, the amplifier node held by a          late load 9.8 % at ff_hot
switched diode
and a delayed release                           every row met, late load 8.5 % at ff_cold, but at 100 uA a
                                                half-engaged operating point at ss_cold (I_OUT 69 %)
hysteresis on the sense instead of the delay    late load 8.9 % at ff_hot; a stronger hysteresis stayed
                                                held (floor 1080 mV)
a second tie from gco to IN                     turn-on 67 % at ff_cold
a clamp that copies M_REF and M_CASR at I_AUX,  start-up 11.8 us at ss_cold (finding H1)
the gbo sense, no switch on the amplifier
that clamp and a tie to gcr                     iref_first 28.5 % and early turn-on 61.6 % at ff_cold
sense from gbr to y, 0.6 um wide, the copied    every row met at 10 uA, but at 100 uA the clamp held y below
clamp                                           the trip with OUT at VDD (floor 1200 mV at tt, finding H7)
plain diode clamp, 0.6 um sense at 5 nA         late load 53.6 % at ss_cold, where the hold never engaged
                                                (finding H2)
2 um sense at 20 nA, clamp released at once     late load 12.1 % at ff_hot and start-up 11.0 us at ss_cold
                                                (findings H3 and H4)
2 um sense at 5 nA with its twin                start-up 14.0 us at ss_cold (finding H5)
2 um sense at 20 nA, twin, slow release         adopted
=============================================== ============================================================

6.4 Results with the compliance hold
------------------------------------

The table below gives the worst figure and its corner of each new row,
and of late_load_overshoot, after extraction, before the change (the
present hold, section 6.1) and after it. The after figures come from
``make signoff`` on the working tree that was committed as e19cb48, run
while the machine also ran other simulations. Both mirrors end in
SIGNOFF PASS.

====================== ============ ===================== ===================== ===================== =====================
row                    limit        10 uA, before         10 uA, after          100 uA, before        100 uA, after
====================== ============ ===================== ===================== ===================== =====================
vout_floor             200 mV       289.9 mV ss_cold      154.4 mV ss_hot       289.7 mV ss_cold      155.7 mV ss_hot
starved_load_ripple    20 mV        861.8 mV ss_cold      0.0001 mV ff_cold     575.2 mV ff_cold      0.00001 mV ss_cold
rout_top               20, 2 MOhm   21.66 MOhm ff_hot     59.53 MOhm ff_hot     3.75 MOhm ff_hot      4.14 MOhm ff_hot
late_load_overshoot    10 %         8.12 % ff_hot         8.58 % ff_hot         7.21 % ff_hot         4.24 % ff_cold
====================== ============ ===================== ===================== ===================== =====================

The floor of the 10 uA mirror now reads 117.6, 154.4, 94.6, 97.0 and
151.2 mV at tt, ss_hot, ff_cold, ss_cold and ff_hot, that of the 100 uA
mirror 118.5, 155.7, 95.8, 95.8 and 152.8 mV. These lie within 3 mV of
the study copy with the hold off that asked for the rows (120, 155, 95,
100 and 150 mV at 10 uA), so the hold no longer sets the swing. R_OUT at
VDD - 50 mV is 59.5 MOhm to 145 MOhm at 10 uA and 4.14 MOhm to
8.28 MOhm at 100 uA, as no gate of the hold sits on OUT.

Every other row stays met. Against the signoff runs of commit 61d37d2
(section 3.1) the rows moved as follows: iout_error 0.222 % (10 uA) and
0.247 % (100 uA) at ff_hot against 0.358 % and 0.366 %, startup 5.52 us
at ss_hot against 4.91 us (10 uA), vdd_step_overshoot 6.69 % against
4.35 % at ff_cold (10 uA), and mismatch 0.715 % and 0.661 % at tt
against 0.580 % and 0.570 %. The mismatch figure is the sigma of 30
samples, whose draw changes with the device list, and this change did
not separate that from a change of the circuit. The supply is 14.49 uA
and 145.5 uA at ff_cold. The block grew to 27,951 um2 at 10 uA and
29,798 um2 at 100 uA, against 23,700 um2 and 22,599 um2, because the
hold parts lengthen the row of the cascodes.

Two faults guard the hold on both mirrors. hold_at_threshold puts back
a hold with the sense gate on OUT and gco pulled to VSS, which trips at a
device threshold, and vout_floor catches it. hold_disabled ties the gate
of M_HS to VSS, and late_load_overshoot catches it.
