==========================
Design review findings
==========================

1 Findings
==========

The architecture was reviewed before design work, and nine findings (R1 to
R9) changed it. The table below gives, for each, the case that failed, its
severity, the fix, and what in this repository runs against it. Where that
part is not built yet, the row of signoff/pending that holds it open is
named.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         fix                                  test or run here
==== ======== ==================================== ==================================== ============================================
R1   high     V_DS(REF) set to I_REF / g_m(REF)    V_TH is the model's threshold and    Spec rows vds_ref and vdsat_tracking
              runs M_REF at half its saturation    V_DSAT = V_GS - V_TH. M_REF is sized (predict testbench) at every corner after
              voltage, and V_TH(B) read as the     near gm/ID = 13 so that V_DS(REF) is extraction. predict.test cases predict-4.2
              model's threshold puts V_DS(REF)     110 mV to 150 mV at tt and 20 mV     to predict-4.4 flag a predicted V_DS(REF)
              above 200 mV at 125 C.               inside the limits at every corner.   just past the window at either corner, and
                                                                                        size.test case size-1.1 sizes a design whose
                                                                                        window the hot corners miss and requires the
                                                                                        miss printed and written. sizes.tcl gives I
                                                                                        / g_m, vdss and V_GS - V_TH of M_REF at
                                                                                        every corner.
R2   high     Mismatch of small M_REF, M_B and     M_REF of 150 um2 to 170 um2 at the   Spec row mismatch, 30 samples at tt after
              M_OS sums to 1.05 % to 1.7 %, above  edge of saturation, a 1.2 mV budget  extraction. The sigma estimate of rgcsize
              the 1 % limit.                       for V_X - V_Y, M_OS as a stack, pmos against that Monte Carlo within 30 % in
                                                   at least 2 um wide.                  crosscheck.test case crosscheck-2.4 (0.624 %
                                                                                        against 0.619 %), and its terms against a
                                                                                        hand calculation in predict-3.1 and
                                                                                        predict-3.2. The 200-sample comparison waits
                                                                                        for the crossing study (pending row
                                                                                        study:crossings).
R3   high     M_BIAS copies an M_REF at the edge   M_BIAS is a stack of M_REF's finger. Spec row supply at every corner after
              of saturation, so the bias tree      A predicted I_DD above 15.2 uA is    extraction. design.test case design-5.11
              gains 20 % to 40 % and the supply    recorded as a miss.                  refuses a bias finger unlike M_REF's. The
              reaches 16.1 uA.                                                          predicted I_DD against the op testbench
                                                                                        within 2 % at every corner in
                                                                                        crosscheck.test case crosscheck-2.1, and
                                                                                        predict-4.6 flags 15.201 uA.
R4   medium   Views emitted straight into the      Views go to build/views/NAME/ and    Five [[rebuilt]] entries in
              committed folders make [[rebuilt]]   only make views copies them into the signoff/rgc_mirror_10u.toml, sizes.tcl
              compare each view with itself.       committed folders.                   included. The fault
                                                                                        tests/faults/stale_committed_bench.patch
                                                                                        edits a committed bench and must fail
                                                                                        rebuilt.
R5   medium   make check ran before make, so tests .ci/run runs make and then make      Order in .ci/run. prerequisite.test runs
              found no build products and skipped. check. A missing prerequisite fails  netlist.test with the build folder hidden
                                                   its test.                            and requires a failure with no skip, and
                                                                                        checks that the runner counts a skipped test
                                                                                        as failed.
R6   medium   A sizing fault planted in the tool   Each sizing fault is planted twice,  Four [[fault]] entries in
              moves the prediction with it, and    in the tool and in the views only.   signoff/rgc_mirror_10u.toml:
              W_OS x 4 or M_B x 2 stay inside the  W_OS is divided by 8. The own row    wb_doubled_in_sizing (vdsat_tracking),
              window.                              vdsat_tracking catches M_B x 2.      wb_doubled_in_views (vds_ref_prediction),
                                                                                        wos_divided_in_sizing (vds_ref) and
                                                                                        wos_divided_in_views (vos_prediction). The
                                                                                        size stage writes a design that misses its
                                                                                        targets (size.test case size-1.1).
R7   medium   The start-up bench forced I_REF into The startup bench feeds IN from a    startup bench with the own rows startup,
              IN with VDD at 0, and turning I_REF  kit pmos mirror, ramps VDD with the  rampon_overshoot, turnon_overshoot and
              on with VDD up was never run.        reference on, and steps I_REF from 0 early_turnon_overshoot at every corner after
                                                   with VDD up. The bench found an      extraction. benches.test checks each figure
                                                   overshoot of several times I_REF,    on stand-in cells. Sections 2 and 3 give the
                                                   fixed by C_GO (section 3).           runs.
R8   medium   Table axes past the model's range    Lookups by finger width, L at most   tables.test: every axis end passes and just
              and widths below the first axis      10 um, V_SB to 0.4 V, W axis from    past it fails, a current outside a sweep
              point were extrapolated.             0.15 um, any lookup outside an axis  fails, and a table point at a 0.22 um finger
                                                   an error.                            is compared with a direct ngspice operating
                                                                                        point. design.test cases design-5.1 to
                                                                                        design-5.8 hold the sizes file to the
                                                                                        model's range, and predict-5.3 to
                                                                                        predict-5.5 refuse a bias just past an
                                                                                        exact-geometry sweep.
R9   low      C_OS sized from C_GG alone misses    C_OS covers C_GG + (1 + A) C_GD, in  Own row overshoot of the tran bench at every
              the Miller share of M_B's C_GD.      MIM units under MIM.g.               corner after extraction. C_OS is two
                                                                                        cap_cmim units of 20 um by 20 um a half,
                                                                                        drawn by the kit's generator, and DRC runs
                                                                                        on them.
==== ======== ==================================== ==================================== ============================================

2 First power-up change: cascode gate pull-ups
==============================================

This change was later replaced by the gco capacitor of section 3. Its
findings are kept here as they were disposed of at the time, because they
led to the second change. L1, L2 and L3 are closed by section 3, O1, O2, L4,
B3 and B4 fell away with the pull-ups, and O3, O4, O5, B1 and B2 stand as
written.

2.1 Change
----------

The startup bench turns I_REF on from the zero-current state, with VDD
already up. In that state no I_AUX flows, the cascode gates float near
0.19 V and M_CASR is off, so I_REF charged IN to about 0.65 V before the bias
conducted, and M_OUT then carried up to 5.6 times I_REF (464 % at ss_cold on
the extracted layout, 3 % to 815 % over the corners and sizes on the
schematic). Two pull-ups were added, M_PUR from VDD to gcr and M_PUO from
VDD to gco, each a stack of eight pmos segments of 0.15 um by 10 um with the
gate at VSS. At the same time, and without a change of topology, the
cascodes became 61.25 um by 1.75 um, every bias pmos took L = 2.5 um, and
M_PS became a stack of four 8 um segments. The runs are recorded in
doc/hand_sizing.rst, sections 2.3 and 2.4.

2.2 Findings
------------

The change was reviewed in three independent passes, each given the
specification, the architecture and the change, and each hunting one kind
of failure by reading, hand calculation and ngspice runs of
doc/hand_sizing/mirror.sp. Their findings, and what was done with each, are
listed below.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         disposition                          test or run here
==== ======== ==================================== ==================================== ============================================
L1   high     With the reference on during the     Not fixed. A pull-up switched by     Own row rampon_overshoot of the startup
              VDD ramp, IN follows VDD to about    the bias state was tried and made    bench at every corner, open in
              0.65 V before the bias starts, and   other cases worse (doc/hand_sizing   signoff/pending with its figure. A start-up
              I_OUT peaks at 109 % to 676 % above  section 2.4). The pull-ups do not    path that closes the reference loop at low
              10 uA for a 1 us ramp. The pull-ups  help here.                           VDD is left for later work.
              change this by less than 6 %.
L2   high     The pull-up lifts gcr by about       Not fixed. The startup bench waits   Own rows turnon_overshoot (9 us wait, met)
              30 mV/us at ss_hot, so I_REF         9 us before the step for the row     and early_turnon_overshoot (0.2 us wait,
              turned on 0.2 us after the ramp      turnon_overshoot and 0.2 us for the  open in signoff/pending with its figure).
              still gives 71 % at ss_hot and       new row early_turnon_overshoot.
              352 % at ss_cold.
L3   medium   The gco pull-up never lifts gco in   Kept, so the two halves carry the    Symmetry of the device list is tested in
              the zero state, because current      same current into M_B in normal      design.test (design-1.4). The text of
              leaking from OUT keeps M_BO on. Only operation. Without M_PUO the offset  section 2.1 names gcr alone.
              the gcr pull-up acts at turn-on.     between the halves would move I_OUT.
L4   low      The pull-up carries 35 nA at         Text corrected to 35 nA to 132 nA.   doc/hand_sizing.rst, section 1.
              ss_hot, below the 52 nA first
              stated.
O1   medium   M_B sinks I_AUX plus the pull-up     Accepted for the hand sizes. The     Spec rows vds_ref and supply at every corner
              current, so eq. (11) is off by       predictor must model the pull-ups    after extraction. Pending row
              1.9 % to 6.8 % and V_DS(REF) rises   (also B3).                           sizing:pullup_model for the predictor.
              by 1.4 mV to 3.0 mV.
O2   low      The pull-up current is fixed and     Accepted. The rows are specified at  None in this repository. Named in
              does not scale with I_REF, so at     10 uA.                               signoff/pending under release:bias_tree.
              2 uA it is 11 % to 35 % of I_AUX.
O3   medium   With the pmos r_ds limited for AC    Not fixed here. The limited-r_ds     Pending row study:crossings.
              only, R_OUT is 27 MOhm to 51 MOhm,   study belongs to the crossing study.
              below the 40 MOhm target at four
              corners (the 20 MOhm limit holds).
              Not caused by the pull-ups.
O4   low      Monte Carlo sigma 0.660 % against    M_PS made a stack of four 8 um       Spec row mismatch, 30 samples at tt after
B2            the 0.6 % target (limit 1 %), and    segments, which gave 0.603 % and     extraction. doc/hand_sizing.rst section 1
              sigma(V_X - V_Y) 1.48 mV to 1.68 mV  1.24 mV over 100 samples. M_REF was  gives the 100-sample run.
              against its 1.2 mV budget.           not enlarged.
B1   medium   M_PS, a single 2 um by 2.5 um        Fixed as in O4.                      As O4.
              finger, set 1.14 mV of
              sigma(V_X - V_Y) through I_OS.
O5   low      M_CASR leaves saturation at the hot  None needed, because the I_OUT       Spec row iout_error at every corner after
              corners (V_DS 72 mV against a vdss   error stays at 0.195 % or less.      extraction.
              of 153 mV at ff_hot).
B3   medium   A predictor that leaves out the      The predictor of the next stage      Pending row sizing:pullup_model.
              pull-up current loses up to 3 mV of  must include the pull-ups in its
              the 5 mV prediction target, and the  Newton solve and in W_B.
              supply table has no pull-up row.
B4   medium   In the 100 uA copy a fixed pull-up   The pull-up of the 100 uA mirror     Fell away with the pull-ups (section 3).
              is 0.2 % to 0.7 % of I_AUX and       must scale with I_REF (for example
              lifts a ten times wider cascode      ten stacks a half).
              gate about ten times slower.
==== ======== ==================================== ==================================== ============================================

3 Second power-up change: gco capacitor
=======================================

3.1 Change
----------

The pull-ups were removed, and a capacitor C_GO of six cap_cmim units of
28 um by 28 um (7.1 pF) was added from the output cascode gate gco to VSS.
The reference half has none, so gco rises more slowly than gcr, the
reference loop closes and discharges IN before M_CASO conducts, and I_OUT
stays within 2.4 % of 10 uA in every power-up order on the schematic. The
same capacitor on both gates fails, so the asymmetry is the fix. The runs
are recorded in doc/hand_sizing.rst, sections 2.3 and 2.4. The layout places
the units away from the nmos rows.

3.2 Findings
------------

The change was reviewed with five units (5.9 pF) in three independent
passes, set up as in section 2. The findings, and what was done with each,
are listed below.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         disposition                          test or run here
==== ======== ==================================== ==================================== ============================================
B1   high     The fix rests on C_GO being about    A sixth unit was added (7.1 pF).     Own rows turnon_overshoot,
L1            15 times the capacitance of gcr. At  With an ideal 300 fF on gcr the      early_turnon_overshoot and rampon_overshoot
              cap_bcs, 150 fF more on gcr gave     worst case stays at 2.3 %, 500 fF    of the startup bench at every corner after
              9.2 % for I_REF 0.2 us after the     gives 12.1 % (doc/hand_sizing.rst,   extraction. The cap corners bcs and wcs are
              ramp at ff_cold, and 300 fF at       section 2.3). Extraction adds tens   not run by signoff, because no locked
              cap_typ 16.6 %.                      of fF to gcr.                        corner sets cap.
B2   high     The 100 uA copy needs C_GO ten       Open. The capacitor type and the     Closed in section 7: the cascodes keep their gate area, and C_GO takes 8 units.
              times larger (about 59 pF, 39,300    area of the 100 uA block must be
              um2 of MIM), because gcr carries     chosen before it is built, with a
              ten times the capacitance.           MOS capacitor as the fallback.
O1   medium   Settling after an I_REF step is 3 to Accepted. The settling row is a      Stretch row settling (upward step only); the
              5 times slower: 679 ns to 1207 ns    stretch row with no limit. The       downward step is not benched.
              for 5 uA to 10 uA, and up to         output loop is slower by design.
              2765 ns for 10 uA to 5 uA (ss_hot).
B3   medium   With the pmos r_ds limited, R_OUT    Open, not caused by C_GO. The        Pending row study:crossings.
              falls to 21.2 MOhm at ff_hot         limited-r_ds study belongs to the
              against the 40 MOhm target (the      crossing study.
              20 MOhm limit holds).
B4   medium   sigma(V_X - V_Y) sits at its 1.2 mV  Accepted for the hand sizes. The     Spec row mismatch, 30 samples at tt after
              budget (1.10 mV to 1.19 mV) and the  1 % limit holds.                     extraction.
              sigma of I_OUT / I_REF at 0.60 % to
              0.62 %. The main pair term needs
              about 206 um2 for 0.5 %.
B5   medium   C_GO takes 71 % of all MIM and 2.5   MIM kept, because it is linear and   DRC on the layout, block area in the signoff
              times the gate area of all devices.  moves only 10 % over the cap         figures.
              An nmos capacitor of 1200 um2 met    corners. The units were moved off
              the rows but lengthened start-up to  the nmos rows.
              5.96 us.
L2   medium   With trapezoidal integration i(vout) Gear integration set in the step and Emitted tran and startup benches;
B6            rings between steps, which reads up  start-up testbenches and in the hand doc/hand_sizing.rst, section 2.3.
              to 0.7 % high and keeps a 1 % band   scripts.
              from settling.
O2   low      R_OUT is 3 dB down at 10.5 kHz to    Accepted. The row applies at 1 Hz.   Spec row rout at every corner after
              12.4 kHz (26 kHz to 35 kHz without                                        extraction.
              C_GO).
O3   low      The halves answer VDD ripple         Accepted. No row covers supply       None.
              differently: 11 nA to 23 nA of       rejection.
              I_OUT per 100 mV at 300 kHz (3 nA
              to 8 nA without C_GO), less above
              3 MHz.
O4   low      A 100 mV step on OUT leaves 0.2 % to Accepted.                            None.
              0.4 % of error after 200 ns, and
              0.1 % settling takes 0.37 us to
              0.72 us.
O5   low      The settling range quoted for the    The proposal's figure came from a    None.
              design without C_GO (96 ns to        trapezoidal run; it is not used in
              535 ns) was measured as 215 ns to    the records.
              513 ns.
L3   low      V_OUT held at 0 V while VDD ramps    Accepted, because V_OUT below        None.
              rails gco to 1.19 V, and releasing   0.35 V is outside the range.
              it gives a 116 uA peak for a few
              ten ns.
L4   low      With I_REF = 0, I_OUT is 263 nA at   Accepted, not caused by C_GO.        None.
              ff_hot (M_OUT below threshold).
==== ======== ==================================== ==================================== ============================================

4 Sizing method: choices on the exact sweeps
============================================

4.1 Change
----------

The tables size every device, but two choices are made on the exact
sweeps of the prediction. Stacks of M_BIAS two segments shorter and longer,
and widths of M_OS in 4 % steps up to 1.27 times each way, are swept beside
the sized devices. The predictor keeps the M_BIAS stack whose I_BIAS lies
nearest its value within the supply limit, and trims M_OS for the least
worst V_DS(REF) - V_DSAT(REF). Without these, the first sizing gave seven
M_BIAS segments (I_AUX 1.69 uA) and 11 mV to 18 mV of tracking error. The
candidates of M_OS in the tables are ranked by the spread of that error
over the corners. doc/rgcsize.rst, sections 3 and 4, describes the method.

4.2 Findings
------------

The change was reviewed in three independent passes, each given the plan,
the change and the built design, and each hunting one kind of failure by
reading, hand calculation and runs of the tool's procedures and of ngspice
(ordinary operation O, limits and mode changes L, budgets B). Their
findings, and what was done with each, are listed below.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         disposition                          test or run here
==== ======== ==================================== ==================================== ============================================
O1   medium   The width trim of M_OS looked at     The trim keeps only widths whose     predict.test cases predict-8.2 to
              tracking alone. The width of the     V_DS(REF) stays inside the window    predict-8.4.
              tables would have given V_DS(REF) of with its margin and inside the tt
              108.8 mV at tt, below the 110 mV     window, then takes the least worst
              window, and R_OUT of 35.4 MOhm at    tracking, and records a miss when no
              ff_hot.                              width qualifies. R_OUT stays out of
                                                   the trim, because it needs a solve a
                                                   width, and is checked as a predicted
                                                   miss.
O2   medium   The candidates of the tables were    Ranked by the spread of V_X -        predict.test cases predict-7.4 to
              ranked by the spread of V_DS(REF),   V_DSAT(REF) over the corners, the    predict-7.7.
              which is 56 mV to 59 mV for all of   error that the trim leaves. The
              them because V_DSAT(REF) itself      choice for rgc_mirror_10u is
              spreads, while the trim removes any  unchanged (6 um, four segments, 5.3
              common offset.                       mV).
O3   medium   M_OS is sized for the eq. (8)        eq. (8) keeps setting the width, as  predict.test case predict-8.5.
              target, and the trim used four of    the paper does. A trim at the edge
              its six steps with no flag at the    of its range is a predicted miss.
              edge. The tables agree with the      doc/rgcsize.rst gives the reason:
              exact eq. (8) within 1.3 mV, so the  eq. (8) with V_OV = I / g_m leaves
              reason first given for the trim was  V_DS(REF) 5.7 mV to 11 mV below
              wrong.                               V_DSAT(REF) on this kit.
O4   low      M_BIAS and the supply limit were     M_BIAS and the trim are chosen       Spec row supply at every corner after
L7            judged with the untrimmed M_OS,      twice, the second time on the        extraction.
              which moves I_BIAS from 0.480 uA to  trimmed M_OS, and the final solve
              0.470 uA at tt.                      gives the recorded I_DD.
O5   low      A variant that could not be solved   Dropped variants are printed and     sizes.tcl of rgc_mirror_10u lists none.
              was dropped without a record, and a  kept in sizes.tcl. A window error
              window error of one variant could    retries the whole prediction with
              hand the choice to another.          wider windows only where no choice
                                                   can be made.
O6   low      sizes.tcl names vos_target_mv as a   Kept, because eq. (8) is the paper's None.
              target, 7.5 mV from the trimmed      target, with a comment that it set
              V_OS.                                the width before the trim.
L1   high     At 100 uA the best M_OS width lies   A trim at the edge of its range is a Spec rows vds_ref and vdsat_tracking of rgc_mirror_100u; predict-8.5.
              past the trim range, and the best    predicted miss. The range of the 100
              inside it leaves 15 mV of tracking.  uA mirror is left to its own work.
L2   medium   The finger count of the M_OS         Every variant keeps the sized finger Sweep decks of the size stage.
              variants stepped up at each 10 um of count unless a finger would pass 10
              width and moved V_OS against the     um.
              trend.
L3   medium   wb_doubled_in_sizing is caught at    Range kept at 1.27 times each way.   [[fault]] wb_doubled_in_sizing.
              45.1 mV only because the trim range  Any wider range must rerun the
              is bounded. A range of 2.5 times     faults check.
              would bring it to 27.6 mV.
L4   medium   The sweeps at twice the window       The warning is no longer an error. A tables.test and size runs.
              failed on a singular matrix warning  failed run still shows in its exit
              at ss_cold, from which ngspice       status, an abort line or a short row
              recovers by gmin stepping.           count.
L5   medium   The retry and the variant loops      Only tool errors are caught, only    predict.test cases predict-1.3 and
              caught every error, so an internal   window errors retried, and the       predict-1.4.
              error came out as a missing stack of message names every attempt.
              M_BIAS.
L6   medium   At 100 uA the steps of the M_BIAS    An I_BIAS more than 10 % from its    predict.test case predict-4.9.
              stack are coarse (I_BIAS 18 % low,   value is a predicted miss. Parallel
              I_AUX 17 % low) and nothing is       stacks are left to the 100 uA
              flagged.                             mirror.
L8   low      The first corner of the design file  tt must be among the corners and is  design.test case design-5.17.
              was taken to be tt.                  used by name.
B1   high     With the r_ds of M_PA brought down   Open. The study run with limited     Pending row study:crossings.
              to an nmos's, the tool's R_OUT falls pmos r_ds decides it.
              to 23.2 MOhm at ss_hot and 22.8 MOhm
              at ff_hot, 12 % to 16 % above the 20
              MOhm limit.
B2   medium   The 0.6 % sigma target needs about   Area rule kept. The target miss is   Spec row mismatch; sizes.tcl misses.
              185 um2 of M_REF, above the 150 um2  recorded (0.624 %), and the 1 %
              to 170 um2 of the rule.              limit holds (0.619 % in 30 samples).
B3   medium   The 1.2 mV budget of V_X - V_Y made  Budget kept. The 200-sample          Pending row study:crossings; crosscheck-2.4.
              M_OS 187 um2 for 0.015 points of     comparison of the study will
              sigma, and the estimate read 1.34 mV calibrate the estimate.
              on the hand sizes against 1.19 mV in
              100 samples.
B4   medium   The block grew 28 %, mostly as empty Left to the matched layout, which    Block area in the signoff figures.
              width beside the second nmos row,    places every row again.
              which now holds 16 units.
B5   medium   The settling time was blamed on the  doc/rgcsize.rst corrected. The       Stretch row settling.
              gate of M_OS. A quarter of that area testbench is unchanged, because
              still gives 2783 ns. The reading is  settling is a stretch row.
              on a knife edge (I_OUT peaks 0.04 %
              above the 1 % band) and the tail is
              V_OS recovering with C_OS / g_os of
              about 1.1 us.
B6   low      The ramp with the reference on rose  Accepted as the cost of the M_OS     Own row rampon_overshoot.
              from 2.34 % to 4.25 % at ff_cold,    size, 2.35 times inside the 10 %
              2.83 % with a quarter-area M_OS.     limit.
B7   low      After the trim nothing checked       A sigma(V_X - V_Y) above the budget  predict.test case predict-4.10.
              sigma(V_X - V_Y) against its budget. at tt is a predicted miss.
B8   medium   The size stage takes 4.8 s to 7.0 s  Reported, not changed. CI took 590 s doc/rgcsize.rst, section 6; README.
              against its 2 s goal, and CI time    on two cores at commit 19c1aac.
              was not measured with the tables.
==== ======== ==================================== ==================================== ============================================

5 Matched layout in one orientation
===================================

5.1 Change
----------

Only M_REF and M_OUT were placed as a common-centroid group. M_PAR and
M_PAO had centroids 37.9 um apart and M_PSR and M_PSO 56.4 um apart (the
table of section 3 of doc/layout.rst, run on the old layout), and M_BO and
M_OSO were mirror images of M_BR and M_OSR, so their single fingers carried
current in opposite directions. The plan had the two halves mirrored so
that x and y, gbr and gbo, and gcr and gco saw the same wiring. The change
places every matched group in blocks of equal units in one orientation
with dummies at the row ends, splits M_B into two fingers in the schematic
and the layout, puts M_PA in two rows round the row of M_PD, keeps every
Metal4 trunk off the matched gates, and moves the C_GO grid from over the
pmos rows to above them. The layout script writes a table of the groups,
which ``make gds`` checks. doc/layout.rst describes the result.

5.2 Findings
------------

Three independent passes (ordinary operation O, limits and mode changes
L, budgets B) each read the plan, a written proposal, the old layout and
its extracted netlist, and ran ngspice on the hand sizes, the re-sizing of
the tool and the old extraction. They did not read the new layout, which
was built while they ran. Their findings, and what was done with each,
are listed below.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         disposition                          test or run here
==== ======== ==================================== ==================================== ============================================
O1   high     Nothing checks that the finger count The layout takes its finger width    emit.test cases emit-4.1 and emit-4.2 (a
              of the schematic matches the layout. from w / nf of sizes.tcl only, and   finger one grid step off is found).
              Netgen adds parallel widths, so two  a test compares every layout finger
              2.755 um fingers pass LVS against    with its schematic device. No
              one 5.51 um device, while the        signoff fault can catch it, because
              narrower finger raises V_GS(B) by    the shift stays inside every row.
              10.0 mV to 13.4 mV.
O2   medium   Two fingers of M_B need a new        The size stage gives M_B an even     Spec rows vds_ref, vdsat_tracking and the
L3            sizing, not only a new layout. With  finger count, and the design was     prediction rows after extraction; the
B4            the old sizes V_DS(REF) would rise   sized again: W_B 5.52 um, M_OS 6.28  faults check (wb_doubled_in_sizing patch
              by 8 mV to 11 mV, using most of the  um by 6 um in four segments. The     regenerated).
              15 mV prediction limit.              tracking error is 3.4 mV at worst.
O3   medium   The centroid table weighs the        Accepted. With the segments in the   Gradient run of doc/layout.rst, section 3.
B5            segments of a stack equally, while   same order on both sides the
              a 1 mV shift moves V_OS by 0.267 mV  estimated share is 0.014 mV at 0.1
              to 0.231 mV along the stack of M_OS  mV/um for each stack.
              and V_X - V_Y by 0.236 mV to 0.177
              mV along M_PS.
O4   medium   No signoff row measures a gradient.  The gradient study was run before    doc/layout.rst, section 3;
                                                   and after on the extracted netlists. gradient.test case gradient-3.1.
O5   medium   Wire resistance is not extracted,    Not run. The signoff run extracts    doc/layout.rst, section 5.
              so unequal routing of the halves is  capacitance only.
              not checked for IR drop. 4 ohm in a
              source path gives 0.05 %.
O6   low      The new routing adds capacitance to  Accepted. gcr carries 104.2 fF of    Own rows rampon_overshoot,
L10           gcr, which the power-up order rests  wiring (58.6 fF before), and the     early_turnon_overshoot and
              on.                                  startup rows hold (5.39 % worst).    turnon_overshoot after extraction.
O7   low      None. LVS with M_B in two fingers    None.                                lvs.
              and with all-VDD pmos dummies is
              sound.
L1   high     The 100 uA sizing gives odd counts   The size stage rounds M_PS up to an  emit.test cases emit-4.6 and emit-4.7.
              (M_PS three segments of three        even segment count and keeps M_OS at
              fingers), which no symmetric row can two or four segments. The emitter
              place.                               refuses an odd count with a message.
L2   high     No straight trunk column is free of  Trunks are placed at the free x      match.txt shows no Metal4 over a matched
B2            matched gates from the M_REF row to  nearest their terminals, in gaps,    gate. The layout of the 100 uA mirror is
              the C_OS row.                        over dummies or unmatched devices,   still to be drawn.
                                                   or outside the rows. x, y, gbr and
                                                   gbo run outside the rows.
L4   medium   Parts that do not divide equally     M_PA is cut in an even count of      emit.test case emit-4.8.
              break the centroid, and the part     equal parts, and a device that
              count follows L.                     cannot be is refused.
L5   medium   One 0.1 um limit for every group.    Kept for every group. Every group     match.test cases match-1.2 to match-1.4.
                                                   gives 0.000 um.
L6   medium   Metal coverage needs a definition    Defined as the share of the gate     match.test cases match-1.9 and match-1.10.
              and a tolerance.                     area under each drawn layer, equal
                                                   within 0.1 points.
L7   medium   At 100 uA, C_GO off the pmos rows    Open for the power-up scheme, which  Closed in section 7: 8 units, block of 22,599 um2.
B3            costs far more area (13 units of 28  must not rest on a capacitor that
              um at the plan's ratio), past the    grows with I_REF.
              25,000 um2 target.
L8   low      LU.b might be reached at 100 uA.     Checked by rules/lu_b.py in make.    rules.test cases rules-1.1 to rules-1.7
                                                   The largest distance is 9.075 um     and rules-7.1, doc/layout.rst section 6.
                                                   (10 uA) and 9.790 um (100 uA).
L9   low      Wide-line spacing of the Metal5      DRC passes. rules/wide_spacing.py    drc. rules.test cases rules-2.1 to
              spine and plates.                    finds no violation in make.          rules-5.2 and rules-7.1.
L11  low      The 100 uA sizing misses V_DS(REF)   Left to the 100 uA mirror.           Closed in section 7 (M_BIAS of two stacks).
              at tt and I_BIAS by 16 % to 21 %.
B1   high     The area was underestimated. The     Accepted for now: 23,207 um2 against Block area in the signoff figures;
              pmos cells carry 0.92 um of          16,400 um2. The C_GO grid is about   doc/layout.rst, section 4.
              overhead, and the grid above the     5,900 um2 of it, and the power-up
              pmos rows adds its own height.       scheme is to replace C_GO.
B6   medium   gcr and gco, and x and y, are no     Measured after extraction: x 76.7    doc/layout.rst, section 4.
              longer wired alike.                  fF against y 62.8 fF, gcr 104.2 fF
                                                   against gco 138.4 fF. Only the
                                                   transient rows see it, and they
                                                   hold.
B7   low      Settling moves with the wiring.      None. Stretch row, 3243 ns worst.    Stretch row settling.
B8   low      Random mismatch is unchanged.        None. Predicted 0.628 %, 0.559 % in  Spec row mismatch.
                                                   30 samples.
B9   low      Flow time grows with the area.       Measured in CI (README).             .ci/run.
==== ======== ==================================== ==================================== ============================================

The gradient run found one more effect that no pass named. With ABBA
blocks alone, both sides share their centroid but not their spread, and
the exponential current of devices in weak and moderate inversion turns
the spread into an error under a steep gradient (-0.109 % and +0.433 mV at
0.1 mV/um, -0.079 % of it from M_PA). Blocks were made to alternate
between ABBA and BAAB, which gives both sides the same spread and brought
it to -0.025 % and +0.102 mV.

6 Third power-up change: clamp, output hold and gcr capacitor
=============================================================

6.1 Change
----------

A probe found three orders of events with I_OUT far past the 10 % limit
after extraction: I_REF present before VDD (+528 %), a load that powers
up 20 us after the block (+83 %), and VDD stepping from 1.32 V to 1.08 V
and back in 10 ns (+11.8 %). The change adds an nmos diode from IN to gcr
(M_CLAMP), a hold circuit that keeps gco at VSS while OUT lies below its
range (M_HP, M_HN, M_HSO and its off twin M_HSR on gcr), and later a gate
capacitor on gcr (M_CGR). C_GO stays. The new powerup testbench measures
the three orders at every corner. doc/powerup.rst describes the scheme,
its results and the attempts that failed.

6.2 Findings
------------

Three independent passes (ordinary operation O, limits and mode changes
L, budgets B) each read the plan, a written proposal, the schematic with
the clamp and the hold, the study harness and the built design, and ran
ngspice on that schematic at the corners, and pass B also on the first
extraction.
Their findings, and what was done with each, are listed below. M_CGR came
from the pass on budgets (B1). It was checked with the study harness at
the five corners and by the signoff run, but it was not put through the
three passes again.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         disposition                          test or run here
==== ======== ==================================== ==================================== ============================================
B1   high     The VDD step row still failed after  Fixed with M_CGR (20 um by 10 um,    Own row vdd_step_overshoot of the powerup
              extraction: 12.05 % at ff_cold and   two fingers) on gcr. A 20 um MIM     testbench at every corner after extraction.
              11.68 % at ss_cold. The peak is on   unit gave 4.6 % on the schematic and
              the falling edge: gcr and x dip, IN  6.7 % extracted, but its bottom
              cannot follow, y is held by C_GO.    plate has no track in the cap
                                                   channel.
L1   high     At 100 uA a fixed hold would fail:   M_HP copies a fixed 50 nA from M_PD, design.test cases design-1.6 and design-1.7;
B4            M_HP as a copy of M_PA would draw    and M_HSO and M_HSR take a length of own row late_load_overshoot of rgc_mirror_100u
              0.5 uA and lift the trip of M_HN to  4 um uA / I_AUX, so they sink I_AUX  after extraction (section 7).
              0.377 V at ss_cold, and M_HSO could  at any current with no growth in
              not sink 20 uA.                      area.
O1   medium   M_HN has its gate on OUT. Its gate   Accepted. The rout row is specified  Spec row rout at 0.6 V. doc/powerup.rst,
              tunnelling lowers R_OUT near VDD to  at 0.6 V, where it gives 37.5 MOhm   section 3, states the figure near VDD.
              18.8 MOhm at ff_hot and 28.2 MOhm at at ff_hot. A smaller M_HN would lift
              ff_cold on the schematic.            the trip level toward the 0.35 V
                                                   floor at ss_cold.
O3   medium   Below the trip level of M_HN the     Accepted, stated in doc/powerup.rst. Spec row iout_error from 0.35 V at every
L5            output drops out: at ss_cold the     The trip is 0.284 V at ss_cold and   corner after extraction.
              lowest V_OUT within 1 % moves from   0.291 V with three sigma of
              0.100 V to 0.290 V.                  mismatch.
L2   medium   A load that holds OUT near the trip  Accepted as out-of-range behaviour   None in this repository.
              level sets the hold chattering (34   and stated in doc/powerup.rst.
              crossings, periods 0.3 us to 1.3
              us, ss_cold).
L3   medium   A VDD dip to 0.7 V with 10 ns edges  Not fixed. No row covers it, and     None in this repository. Named in
              gives +35 % at ff_cold, as before    the supply range ends at 1.08 V.     doc/powerup.rst, section 5.
              the change.
O6   medium   The up-step settling at ff_hot rose  Accepted. Settling is a stretch row  Stretch row settling.
B2            from 1362 ns to 2873 ns on the       and sits on a knife edge (the tail
              schematic, because a few nA of       peaks 3 nA inside the 1 % band).
              static shift lift the tail past the
              1 % band.
B3   medium   C_GO costs 2.4 to 15 times in        Not given back: C_GO stays, because  Stretch rows settling and settling_down.
              settling, and the down step used 77  the turn-on rows rest on it. The
              % of the 5 us the testbench left.    testbench now leaves 10 us after the
                                                   down step.
O2   low      The dc error rose from 0.229 % to    Accepted.                            Spec row iout_error (0.350 % at ff_hot).
B5            0.351 % at ff_hot (M_HN gate
              current, clamp leakage).
O4   low      gcr loses 12.8 nA and gco 10.7 nA at Accepted: 0.05 % of I_OUT at 10 uA.  Spec row iout_error.
B6            ff_hot, because the clamp has no
              twin.
O5   low      Mismatch of the added parts moves    None.                                Spec row mismatch.
              the ratio by 0.01 % at ff_hot.
O7   low      The prediction leaves out the M_HP   Recorded. The predicted supply is    crosscheck.test (2 % on supply, 25 % on
              current (about 50 nA) and the M_HN   48 nA to 55 nA low, R_OUT 10 % high  R_OUT).
              gate conductance.                    at ff_hot.
O8   low      None. The clamp only leaks in        None.                                Spec rows overshoot and startup.
L6            normal operation (gcr 31 mV to 51
              mV above IN).
L4   low      None. A 2 us drop of VDD to 0 V      None.                                None in this repository.
              gives +11 % at ff_cold against +914
              % before.
L7   low      None. I_REF steps and a load drop-   None.                                Stretch row settling_down.
              out stay under 3.4 % (ss_cold).
B7   low      None. The static current rose by 48  None.                                Spec row supply.
              nA to 55 nA, against 0.3 uA.
B8   low      None. The added parts take 42 um2    None.                                Block area in the signoff figures.
              before M_CGR.
O9   low      The review netlist used other device The emitted netlist was used for     lvs.
L8            names than the proposal.             every later run.
==== ======== ==================================== ==================================== ============================================

7 Sizing rules that follow I_REF: the 100 uA mirror
===================================================

7.1 Change
----------

rgcsize sizes rgc_mirror_100u from the rules of the 10 uA mirror, whose
sizes stay byte-identical. With s = sqrt(I_REF / 10 uA), the cascodes
take L = 1.75 um / s at W/L = 35 I_REF / 10 uA, and every bias pmos takes
L = 2.5 um / s with fingers of 2 um s, so both keep their gate area and
their inversion level (193.6 um by 0.55 um and 0.8 um pmos at 100 uA).
M_BIAS may be two stacks of M_REF's finger side by side, chosen by the
predictor when one stack misses I_BIAS by more than 10 % at tt. C_OS
takes larger MIM units before more of them. The power-up parts keep
their rules, and the layout takes one source and drain via on devices
shorter than 0.44 um and the C_GO column count of least area. The
topology of the mirror and of the power-up scheme is unchanged.

A first trial shortened the cascodes only to the fourth root of the
current ratio (51.66 um by 1 um), which kept R_OUT at 2.9 MOhm to
3.5 MOhm and C_GO at six units, but failed iref_first_overshoot after
extraction (36.6 % at ff_cold, 28 % at ff_hot), and a guard device that
mended it leaked and slowed the 10 uA start-up (doc/powerup.rst,
section 3.1). The three passes below read and simulated the change of
section 7.1, not these trials.

7.2 Findings
------------

Three independent passes (ordinary operation O, limits and mode changes
L, budgets B) each read the plan, a written proposal with the predicted
figures, both sizes files, the rule code change and the emitted
netlists and testbenches, and ran ngspice on the schematic netlists of
both mirrors (equal to those of commit 61d37d2) at the five corners. No
pass ran the extracted netlists; the signoff runs of both mirrors did.
Pass O ran the op, dc, ac and tran
testbenches and operating points at 0.6 V and 0.35 V, pass B the supply,
R_OUT, a 200-sample Monte Carlo at tt and the node capacitances, and pass
L the power-up testbenches and the supply and load events listed in its
rows. Their findings, and what was done with each, are listed below.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         disposition                          test or run here
==== ======== ==================================== ==================================== ============================================
O1   high     With the r_ds of M_PAR and M_PAO     Open. The rout row of the            Pending row study:crossings, which names
B1            brought down to that of an nmos of   specification holds at every corner  the figure.
              the same length and bias, R_OUT of   (2.63 MOhm at ff_hot after
              the 100 uA mirror is 1.24 MOhm at    extraction). The limited-r_ds run
              ss_hot, 1.33 at ff_hot, 1.62 at      is the crossing study's, which must
              ss_cold, 1.72 at tt and 2.30 at      change the sizing where it fails.
              ff_cold. The 10 uA mirror gives      Pass B found that a longer M_PA at
              20.8 MOhm to 42.6 MOhm. The cause is the same W/L recovers little (1.7
              the shorter nmos: cascode gain 26.0  to 1.8 MOhm at 2.5 um), so the fix
              against 36.8 and loop gain 28.9      lies in the lengths of M_REF and
              against 39.7 at tt.                  M_B or in the amplifier.
O2   medium   The rout row holds by 31 % (2.63     Accepted. The tool records the       Spec row rout at every corner after
B2            MOhm at ff_hot), and the tool's 4    target miss in sizes.tcl. R_OUT      extraction; predicted misses in
              MOhm target is missed at four        near 0.35 V is not a row.            designs/rgc_mirror_100u/sizes.tcl.
              corners. From the slope of the dc
              sweep, R_OUT at 0.355 V is 1.91
              MOhm at ff_hot.
O3   low      I_BIAS is 5.6 % to 8.5 % low at      Accepted. The choice rests on tt,    Spec row supply; crosscheck.test
              every corner with two stacks of      as the other sizing targets do.      (predicted I_BIAS against the op).
              five; three stacks of seven would
              give 1.6 % to 3.9 %. The 10 % test
              of the choice runs at tt only.
O4   low      V_DS(REF) tracks V_GS - V_TH within  Accepted.                            Own row vdsat_tracking (7.87 mV at
              7.9 mV at ss_cold (10 uA: 4.0 mV).                                        ss_cold after extraction).
O5   low      The I_OUT error peaks at VDD, 0.366  Accepted.                            Spec row iout_error.
              % at ff_hot, and 0.498 % with the
              pmos r_ds limited.
B3   low      C_GO is ten times the gcr            Accepted. The ratio that the turn-on Own rows turnon_overshoot,
              capacitance only without M_CGR       rows need is the one to gco, and     early_turnon_overshoot and
              (14.2 to 15.5). With M_CGR it is 3.3 both mirrors meet them (2.05 % worst rampon_overshoot.
              to 3.6 at 100 uA and 2.7 to 3.0 at   at 100 uA).
              10 uA.
B4   low      C_GO still grows with I_REF: 8 units Accepted. Section 5 asked that the   Block area in the signoff figures.
              against 6, because the drain         scheme not rest on a capacitor that
              junctions on gcr are wider.          grows with I_REF. The block stays
                                                   at 22,599 um2.
B5   low      M_HP copies 52 nA to 74 nA (74 nA at Accepted. The trip at ss_cold moves  Own row late_load_overshoot.
              ff_cold). The hold trip at ss_cold   from 0.284 V to 0.287 V.
              rises by 3 mV.
O6   low      The review copy of the tran          The figures were read at 5 ns        tran testbench; benches.test cases 4.1 to
              testbench was older than the built   resolution. None for the design.     4.7.
              one, which interpolates settling.
L1   high     I_REF present before VDD with a      Open, a limit of the scheme at both  None in this repository. doc/powerup.rst,
              slow VDD ramp. A 10 us ramp gives    currents. At VDD 0.2 V to 0.4 V both section 5.
              10.39 % at ff_hot, a 100 us ramp     loops are open and M_REF and M_OUT
              19.92 % at ff_cold (100 uA), a 1 ms  sit in triode, and the short
              ramp 13.56 % at ff_cold (10 uA). The cascode sets y 6.3 mV above x. The
              quasi-static peak lies at VDD 0.20   rows cover ramps of 10 ns and 1 us.
              V to 0.39 V.                         A fix must hold the output half off
                                                   until the bias runs, which changes
                                                   the scheme. No fix was tested.
L2   medium   A dip of VDD to 0.7 V for 2 us with  Open. Scaling M_CGR with the         None in this repository. doc/powerup.rst,
              10 ns edges gives 26.5 % at ff_cold  current (three times its area gave   section 5.
              at 100 uA (10 uA: 6.4 %), because    at most 5.8 %) is against the rule
              the drain capacitance of M_PAR grew  that no power-up part grows with
              3.16 times and M_CGR did not.        I_REF. No row covers VDD below 1.08
                                                   V.
L3   medium   vdd_step_overshoot has half the      Accepted. The row holds at 7.86 %    Own row vdd_step_overshoot after
              margin of the 10 uA mirror (6.41 %   (ff_cold) after extraction, for the  extraction.
              on the schematic at ff_cold against  reason of L2.
              3.16 %).
L4   medium   I_REF interrupted for 20 ns to 50 ns Open, and not caused by the change.  None in this repository. doc/powerup.rst,
              gives up to 21.5 % at 100 uA; the 10 A bias tree that drives the mirror   section 5.
              uA mirror has the same hole at 0.2   must not glitch its reference, or a
              us to 0.5 us (39.7 % at ss_cold).    case must be added first.
L5   low      late_load_overshoot, 7.54 % at       Accepted. 7.21 % at ff_hot after     Own row late_load_overshoot.
              ff_hot on the schematic, might rise  extraction.
              past 9 % after extraction.
L6   low      At ff_hot the hold trips at 0.077 V, Accepted, outside the output range,  None.
              so an OUT held at 0.1 V and released as in section 6 (O3, L5).
              gives +29 % in M_OUT for 57 ns.
L7   low      Every overshoot figure includes the  Accepted. The feed is the            Own rows of the power-up testbenches.
              static error of the kit feed mirror  testbench's, and the rows state the
              (1.2 to 2.1 points).                 peak above I_REF.
L8   low      doc/powerup.rst gave an out-of-date  Corrected with the figures of this   doc/powerup.rst, section 5.
              figure for a 2 us drop of VDD to 0   pass.
              V at 10 uA (now 21.38 % at
              ss_cold).
==== ======== ==================================== ==================================== ============================================

The passes found no row of the specification that the change misses.
Four cases outside the rows (L1, L2, L4 and the limited-r_ds R_OUT of
O1) are left open with their figures, and the one whose study belongs to
the next work stands in signoff/pending.

8 Output hold rows
==================

Three own rows were added to both mirrors: vout_floor, the lowest V_OUT
above which I_OUT stays within 1 % of I_REF from a sweep that starts at
0 V (at most 200 mV), starved_load_ripple, the peak-to-peak of V_OUT
with a kit pmos source feeding 90 %, 50 % and 10 % of I_REF (at most
20 mV), and rout_top, R_OUT at VDD - 50 mV (at least the block's R_OUT
limit). Their testbenches (floor, starve and the second run of ac) are
emitted by rgcsize and checked on stand-in cells in the bench tests.

The present hold misses the first two rows after extraction, as the
probe that asked for them found, and they stand in signoff/pending. A
compliance hold designed to meet them met every row on the schematics of
both mirrors but missed late_load_overshoot (14.3 % at ff_cold),
startup (11.0 us at ss_cold) and vout_floor (1080 mV at ss_cold, where
the dc sweep follows a half-engaged solution) after extraction of the
10 uA mirror, and the extracted 100 uA mirror had no operating point at
ss_cold, so it was not committed (Power-up and supply events, section
6.2). No review pass of this table was run on that design,
neither before the design work nor after it; this is a miss of the
rule that a change of the architecture is reviewed before design work.
The next design of the hold gets a review pass before its design work.

9 Fourth power-up change: compliance hold
=========================================

9.1 Change
----------

The hold of section 6 (M_HP, M_HN with its gate on OUT, M_HSO and the
twin M_HSR) is replaced. M_HSEN, a stack from gbr to y scaled from the
M_OS stack to 20 nA at y = x, pulls hsense down against M_HP (180 nA from
M_PD) once y falls below x by about n U_T ln 9. The inverter M_HIP and
M_HIN then raises hold, and M_HS clamps gco to the diode M_HD, which sits
near the regulated gco at I_AUX. The pull-down of hold is a long stack
loaded by M_HC, so the clamp lets go some 0.3 us late. M_HTW, a
device of the gate area of M_HSEN from gbo to x, loads the output offset
generator as M_HSEN loads the reference one. Power-up and supply events,
section 6.3, describes the design and its results.

9.2 Findings
------------

One reviewing pass hunted faults in ordinary operation, at limits and
mode changes (power-up orders, late load, starved loads, start-up), and
against the budgets (supply, dc error, R_OUT, area). It ran the emitted
testbenches with ngspice at the five corners on edited copies of the
schematic netlists of both mirrors of commit ff77868, and on the netlists
of the working tree as the design grew, with a scratch harness that is
not in the repository. The pass ran alongside the design work on this
schematic rather than ahead of it, so the rule that a change of the
architecture is reviewed before design work was again not kept in full.
The findings and what was done with each are listed below.

==== ======== ==================================== ==================================== ============================================
id   severity failing case                         disposition                          test or run here
==== ======== ==================================== ==================================== ============================================
H1   high     A sense on gbo (a copy of M_BO to    The sense compares y with x through  Own row startup at every corner after
              VSS) holds the output while the      gbr (M_HSEN from gbr to y), which    extraction.
              output offset generator recovers at  does not engage while OUT is in
              start-up, and the clamp keeps y      range.
              from following x, which is 0.35 V
              for several us: start-up 11.8 us at
              ss_cold (10 uA).
H2   high     A 0.6 um wide sense carries 0.26 of  M_HSEN is 2 um wide, where the       Own row late_load_overshoot at every corner
              the current of a wide device of the  same comparison reads 0.89 to 0.96.  after extraction, and the fault
              same W/L at ss_cold and 0.90 at                                           hold_disabled.
              ff_hot (narrow-width effect), so the
              hold never engaged at ss_cold: late
              load 53.6 %.
H3   high     Released at once, the output loop    The pull-down of hold is M_HIN, a    Own row late_load_overshoot.
              drives gco up after the load         0.3 um by 30 um stack, into M_HC
              arrives, because y has jumped to x   (5 um by 5 um), so the clamp lets
              faster than gbo follows through      go 0.3 us to 0.4 us late.
              C_OS (gbo - y 34 mV against 81 mV):
              late load 9.8 % to 12.1 % (10 uA).
H4   high     A sense stack on gbr alone slows     M_HTW, of the gate area of M_HSEN,   Own row startup; scaling.test case scaling-4.5
              the reference offset generator       from gbo to x.                       (equal gate areas in the committed sizes).
              against the output one: start-up
              8.2 us to 11.0 us (10 uA).
H5   medium   A 5 nA sense takes 172 um2 of gate   20 nA at y = x (43 um2 at 10 uA).    Own row startup; scaling.test cases
              at 2 um width, and with its twin it                                       scaling-2.3 and scaling-2.4.
              slows both offset generators:
              start-up 10.2 us to 14.0 us.
H6   medium   A hold that ties gco to gcr and cuts Neither switch is used. The output   Rows iout_error and vds_ref (dc and op
              the amplifier from gco with a second amplifier stays on gco and the clamp testbenches) and own row vout_floor at
              switch has half-engaged dc           sinks through M_HS into M_HD, so     every corner after extraction.
              solutions at ss_cold (I_OUT 63 % and gco always has a dc path.
              69 % at 0.6 V), where gco floats
              between two weak devices.
H7   medium   A clamp diode that copies M_REF and  M_HD is a plain diode, whose V_GS    Own row vout_floor.
              M_CASR at I_AUX collapses when M_BO  moves only n U_T ln of its current.
              takes part of I_AUX, and at 100 uA
              it held y below the trip with OUT at
              1.2 V (floor 1200 mV at tt).
H8   low      M_HSEN draws 10 nA to 23 nA from y   Kept, inside the iout_error budget   Row iout_error; crosscheck.test cases
              at y = x, which lowers I_OUT by      (0.222 % at ff_hot after             crosscheck-3.1 and crosscheck-3.2 stand as
              about 0.1 % at 10 uA. The tool's     extraction).                         listed misses.
              prediction of I_OUT / I_REF leaves
              it out.
H9   low      The trip must lie below the V_OUT    The trip lies below that point, and  Own row starved_load_ripple at 90 %, 50 % and
              where a starved load parks OUT (x -  y at a given                         10 % load.
              20 to 30 mV), or the hold hunts.     load current does not depend on the
                                                   hold. On the schematic it lies 71 mV
                                                   to 133 mV below x.
H10  low      M_HP sources up to 180 nA at both    Kept. While OUT is in range it       Row supply.
              currents, against the 0.3 uA that    passes only the current of M_HSEN
              the power-up parts may draw.         (10 nA to 23 nA), and 180 nA only
                                                   while the hold is engaged.
==== ======== ==================================== ==================================== ============================================

No case of VDD dipping below its range or of I_REF interrupted was run
in this pass. Those belong to the rows of the next change (supply dips
and reference interruptions).
