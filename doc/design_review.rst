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
R1   high     V_DS(REF) set to I_REF / g_m(REF)    V_TH is the model's threshold and    Spec row vds_ref at every corner after
              runs M_REF at half its saturation    V_DSAT = V_GS - V_TH. M_REF is sized extraction (signoff run). Hand runs of
              voltage, and V_TH(B) read as the     near gm/ID = 13 so that V_DS(REF) is doc/hand_sizing.rst give the tracking
              model's threshold puts V_DS(REF)     110 mV to 150 mV at tt and 20 mV     within 5 mV on the schematic. The own row
              above 200 mV at 125 C.               inside the limits at every corner.   vdsat_tracking and the sizing test that
                                                                                        flags a corner outside the window wait for
                                                                                        the predictor (pending rows
                                                                                        rgc_mirror_10u:spec:vdsat_tracking and
                                                                                        sizing:window_flag).
R2   high     Mismatch of small M_REF, M_B and     M_REF of 150 um2 to 170 um2 at the   Spec row mismatch, 30 samples at tt after
              M_OS sums to 1.05 % to 1.7 %, above  edge of saturation, a 1.2 mV budget  extraction (signoff run). The estimate
              the 1 % limit.                       for V_X - V_Y, M_OS as a stack,      against Monte Carlo is not built (pending
                                                   pmos at least 2 um wide.             row sizing:sigma_estimate).
R3   high     M_BIAS copies an M_REF at the edge   M_BIAS is a stack of M_REF's finger. Spec row supply at every corner after
              of saturation, so the bias tree      A predicted I_DD above 15.2 uA is    extraction. design.test case design-5.11
              gains 20 % to 40 % and the supply    recorded as a miss.                  refuses a bias finger unlike M_REF's. The
              reaches 16.1 uA.                                                          predicted I_DD against the op bench is not
                                                                                        built (pending row sizing:idd_prediction).
R4   medium   Views emitted straight into the      Views go to build/views/NAME/ and    Five [[rebuilt]] entries in
              committed folders make [[rebuilt]]   only make views copies them into     signoff/rgc_mirror_10u.toml, sizes.tcl
              compare each view with itself.       the committed folders.               included. The fault
                                                                                        tests/faults/stale_committed_bench.patch
                                                                                        edits a committed bench and must fail
                                                                                        rebuilt.
R5   medium   make check ran before make, so       .ci/run runs make and then make      Order in .ci/run. prerequisite.test runs
              tests found no build products and    check. A missing prerequisite fails  netlist.test with the build folder hidden
              skipped.                             its test.                            and requires a failure with no skip, and
                                                                                        checks that the runner counts a skipped
                                                                                        test as failed.
R6   medium   A sizing fault planted in the tool   Each sizing fault is planted twice,  Not built (pending rows
              moves the prediction with it, and    in the tool and in the views only.   faults:wb_doubled_in_sizing,
              W_OS x 4 or M_B x 2 stay inside the  W_OS is divided by 8. The own row    faults:wb_doubled_in_views,
              window.                              vdsat_tracking catches M_B x 2.      faults:wos_divided_in_sizing,
                                                                                        faults:wos_divided_in_views).
R7   medium   The start-up bench forced I_REF into The startup bench feeds IN from a    startup bench with the own rows startup and
              IN with VDD at 0, and turning I_REF  kit pmos mirror, ramps VDD with the  turnon_overshoot at every corner after
              on with VDD up was never run.        reference on, and steps I_REF from   extraction.
                                                   0 with VDD up.
R8   medium   Table axes past the model's range    Lookups by finger width, L at most   design.test cases design-5.1 to design-5.8
              and widths below the first axis      10 um, V_SB to 0.4 V, W axis from    refuse a length or finger outside the
              point were extrapolated.             0.15 um, any lookup outside an axis  model's range, with a case at each end and
                                                   an error.                            one just past it. The tables are not built
                                                                                        (pending row sizing:tables).
R9   low      C_OS sized from C_GG alone misses    C_OS covers C_GG + (1 + A) C_GD, in  Own row overshoot of the tran bench at
              the Miller share of M_B's C_GD.      MIM units under MIM.g.               every corner after extraction. C_OS is two
                                                                                        cap_cmim units of 20 um by 20 um a half,
                                                                                        drawn by the kit's generator, and DRC runs
                                                                                        on them.
==== ======== ==================================== ==================================== ============================================
