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
B4   medium   In the 100 uA copy a fixed pull-up   The pull-up of the 100 uA mirror     Pending row rgc_mirror_100u:*.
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
B2   high     The 100 uA copy needs C_GO ten       Open. The capacitor type and the     Pending row rgc_mirror_100u:*.
              times larger (about 59 pF, 39,300    area of the 100 uA block must be
              um2 of MIM), because gcr carries ten chosen before it is built, with a MOS
              times the capacitance.               capacitor as the fallback.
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
