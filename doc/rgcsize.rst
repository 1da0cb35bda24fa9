===========================================
rgcsize, the sizing tool of the mirrors
===========================================

1 Flow
======

rgcsize sizes the regulated cascode mirror with an offset generator in its
loop ("Regulated Cascode Current Mirror with Improved Voltage Swing",
section III, Fig. 7) from gm/ID tables, predicts its operating point at
every corner, and writes its views. Each stage reads files and writes
files, as the table below lists, and can run alone.

======================== ================================ ============================================
stage                    reads                            writes
======================== ================================ ============================================
``rgcsize tables``       kit models, corner list          build/tables/DEVICE_CORNER.tsv
``rgcsize size NAME``    designs/NAME.tcl, the tables     build/views/NAME/sizes.tcl
``rgcsize emit NAME``    sizes.tcl                        schematic, symbol, testbenches, layout script
``rgcsize check NAME``   sizes.tcl, a netlist, a corner   vos_error_mv, vds_ref_error_mv,
                                                          vdsat_tracking_mv
======================== ================================ ============================================

``make`` runs them in this order and then ``signoff run``. ``make views``
copies the built views and sizes.tcl into the committed folders. The
check stage is the predict testbench of signoff, run at every corner on
the extracted netlist.

2 Tables
========

ngspice sweeps all 72 geometries of one device kind in one deck, at one
corner a process and one thread a process, spread over the cores. Each
row holds I_D/W, gm/ID, g_ds/I_D, C_GG/W (intrinsic with both overlaps),
C_GD/W (intrinsic with the drain overlap), vth and vdss of PSP. The axes
are given below. For the pmos, V_GS, V_DS and V_SB are the magnitudes
V_SG, V_SD and V_BS.

============== ===========================================
axis           values
============== ===========================================
L (um)         0.13 0.26 0.5 1 2 4 6 8 10
finger (um)    0.15 0.22 0.3 0.5 1 2 5 10
V_DS (V)       0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2
V_SB (V)       0 0.1 0.2 0.3 0.4
V_GS (V)       0 to 1.32 in 10 mV steps
============== ===========================================

Every row has the same length, so a lookup reads the 133 rows of one
sweep by their place in the file. A lookup by current finds V_GS by linear
interpolation against ln(I_D/W) in each of the up to 16 neighbouring
sweeps and blends them linearly in L, in 1/W, in V_DS and in V_SB. A
value outside an axis, or a current outside a sweep, is an error.
``make tables-study`` writes the sf and fs tables into build/tables-study.

tests/tables.test (cases tables-4.1 and tables-4.2) compares the tt tables
with direct ngspice operating points at a 0.22 um finger. In a run of those
cases at commit f3214c3, the errors on a grid point stayed below 0.01 mV
and 0.01 %. Between grid points (L 1.5 um, V_DS 0.4 V, V_SB 0.15 V) the
largest were 2.03 mV of V_GS, 2.28 % of gm/ID and 2.92 mV of vth, within
the test's bounds of 10 mV, 5 % and 10 mV. A factor of 2 in the current
density moves V_GS by at least 40 mV there.

3 Sizing
========

The size stage applies the paper's equations (6) to (11) with the
overdrive taken as I / g_m and V_TH as PSP's vth at the operating point.
A stack of k segments is looked up as one segment at k times the current,
which holds for long channels with a shared gate. The steps are listed
below.

1. M_REF. For an area W L, the length is found at which V_GS - V_TH at tt,
   with V_DS equal to it, lies 5 mV (the prediction target) above the low
   end of the tt window. Higher targets in 5 mV steps are tried until every
   corner lies inside the V_DS(REF) window with its margin. The area is the
   smallest of the rule's range whose sigma estimate at tt meets its
   target. The pair, current-factor, width and M_B terms scale as one over
   the root of the area, so one trial at the low end gives it.
2. M_B takes W_REF I_AUX / I_REF at the length of M_REF, eq. (11), in an
   even count of fingers, so that the layout can place it ABBA.
3. The cascodes take W/L = 35 at L = 1.75 um at 10 uA and gain fingers
   until V_OUT = 0.35 V leaves each one its vdss at every corner. At
   another I_REF the length is divided and the width multiplied by
   s = sqrt(I_REF / 10 uA), so the gate area and the inversion level stay
   and W/L follows I_REF (193.6 um by 0.55 um at 100 uA).
4. The V_OS target of eq. (8) is V_TH(B) + I_AUX / g_m(B) - I_REF / g_m(REF)
   at the drain voltages of the tables' operating point. The budget of
   sigma(V_X - V_Y), less the M_B and I_AUX terms, is split between M_OS
   and I_OS for the least total area. For every length of the rule and
   every stack of the rule (two or four segments, because the layout needs
   an even count of units a side), M_OS is given the width whose V_GS at
   I_OS, with its source at V_DS(REF), meets the target at tt. Among those
   with enough area, the one with the least spread of V_DS(REF) -
   V_DSAT(REF) over the corners is kept, first among those whose spread
   the width trim of section 4 can bring within the 10 mV tracking target
   and whose V_DS(REF) stays inside the window. The plan ranks by the
   spread of V_DS(REF) alone, which is 56 mV to 59 mV for every candidate
   here, because V_DSAT(REF) itself spreads over the corners.
5. The pmos mirror has M_PD of ten 2 um fingers at L = 2.5 um, M_PA with
   I_AUX / I_BIAS times those fingers, and M_PS as a stack of s segments of
   s fingers (I_OS = I_BIAS / 10) with s from its share of the budget,
   rounded up to an even count. As for the cascodes, the length is divided
   and the finger width multiplied by sqrt(I_REF / 10 uA) at another
   current, so every pmos keeps its gate area (0.8 um and 6.32 um fingers
   at 100 uA).
   M_BIAS is a stack of M_REF's finger, as many segments as the table gives
   for I_BIAS, and the prediction may set two such stacks side by side
   (section 4). C_OS is three times C_GG(B) + (1 + A) C_GD(B), with A the
   self gain of M_B, because the pmos load's r_ds is not trusted. It takes
   20 um MIM units while two a side suffice, and larger units up to 30 um
   before it takes more of them, so the C_OS row stays as wide as at 10 uA
   (two units of 26 um a side at 100 uA). C_GO is ten times the gcr capacitance (cascode gate, drain
   overlaps of M_B and M_PA, and 0.1 pF of wiring, of which the first
   extracted layout had 60 fF) in 28 um units. The power-up parts of
   doc/powerup.rst take the fixed rules below and are not swept. A length
   past 10 um becomes a series stack of equal segments, a width under
   0.3 um is raised with its length, and a length under 0.15 um is raised
   with its width, so W/L holds. Neither mirror reaches these cases, and
   no part grows in area from 10 uA to 100 uA (tests/scaling.test).

The rules below are the defaults. A design file can override any of them
in a dict named rules.

==================== ================ ==============================================
rule                 default          use
==================== ================ ==============================================
ref_area_um2         150 170          range of W L of M_REF
ref_l_um             1 10             range of the length search of M_REF
vdsat_step_mv        5                step of the V_GS - V_TH target at tt
finger_max_um        10               widest finger of the model
scale_ua             10               I_REF at which the length rules below hold
cas_l_um             1.75             cascode length
cas_ratio            35               cascode W/L before the headroom check
os_l_um              2 4 6 8 10       segment lengths of M_OS
os_stack             2 4              segment counts of M_OS
pmos_l_um            2.5              length of every bias pmos
pmos_finger_um       2                finger of every bias pmos
pd_fingers           10               fingers of M_PD
sigma_vxy_mv         1.2              budget of sigma(V_X - V_Y)
cos_unit_um          20               side of a C_OS unit
cos_units_max        2                C_OS units a side before they grow
cos_factor           3                C_OS over the input of M_B
cgo_unit_um          28               side of a C_GO unit
cgo_ratio            10               C_GO over the capacitance of gcr
cgo_wiring_pf        0.1              wiring on gcr added to the devices
clamp_w_um           1                width of M_CLAMP
clamp_l_ua_um        50               length of M_CLAMP times I_REF in uA
hold_sense_na        20               current of M_HSEN at y = x, from M_OS and I_OS
hold_sense_w_um      2                width of M_HSEN
hold_trip_ratio      9                current of M_HP over that of M_HSEN at y = x
hold_inverter_um     0.3 2            W and L of M_HIP
hold_release_um      0.3 30           W and L of M_HIN, a stack past 10 um
hold_cap_um          5 5              W and L of M_HC
hold_switch_um2      2.5              gate area of M_HS
hold_switch_ua       2                I_AUX per unit W/L of M_HS
hold_diode_ratio     6                W/L of M_CAS times I_AUX / I_REF over that of M_HD
cgr_um               20 10 2          W, L and fingers of M_CGR
bias_variants        2                stack counts of M_BIAS swept each side
bias_tolerance       0.1              I_BIAS error that one finger of M_BIAS may leave
os_trim_step         0.04             width step of the M_OS variants
os_trim_steps        6                M_OS variants each side
==================== ================ ==============================================

4 Prediction
============

Every sized device is swept again by ngspice at its exact geometry (the
whole stack, with its fingers) over V_GS, V_DS and, where its source sits
above VSS, V_SB, in windows around the tables' operating point. Beside
the sized M_BIAS, stacks of two segments fewer and more are swept, single
and two side by side (with twice the segments), and
beside the sized M_OS, widths in steps of 4 % up to 1.27 times each way.
A damped Newton iteration then solves Kirchhoff's law at the eight nodes
IN, x, gcr, gbr, pb, y, gco and gbo with the currents interpolated in
these sweeps (ln I_D linearly). The bias currents, I_AUX and I_OS follow
from the solve, including the copy errors of the pmos mirror.

Among the M_BIAS variants, one and two stacks side by side, the predictor
keeps the one of fewest stacks whose I_BIAS at tt lies within 10 % of its
target, the nearest of them, and the nearest of all where none does,
provided I_DD stays within the sizing limit at every corner. At 100 uA
one stack of three segments gives I_BIAS 18 % low and two stacks of five
segments 1 % low, because a finger of M_REF there carries twice I_BIAS. It
then trims M_OS: among the widths whose V_DS(REF) stays inside the window
with its margin at every corner and inside the tt window at tt, it keeps
the one with the least worst abs(V_DS(REF) - V_DSAT(REF)), each V_X moved
by the change of V_OS at the same I_OS. Both choices are made twice, the
second time on the trimmed M_OS. The tables pick the length and stack of
M_OS, and the exact sweeps trim its width, because eq. (8) with V_OV taken
as I / g_m leaves V_DS(REF) 5.7 mV to 11 mV below V_DSAT(REF) on this kit
(the tables agree with the exact sweeps on the eq. (8) target within
1.3 mV). A trim that ends at the edge of its range, or finds no width
inside the windows, is a predicted miss. A variant that cannot be solved
is printed and kept under dropped in sizes.tcl. When no choice can be
made because the solution leaves the swept windows, the windows are
widened twice and four times before the stage fails, and other errors
stop it at once.

At the solved point the stage reports V_OS, V_DS(REF), V_DSAT(REF) =
V_GS - vth, I_REF / g_m(REF), the eq. (8) V_OS, I_AUX, I_OS, I_BIAS, I_DD
(the reference current included) and I_OUT / I_REF. R_OUT comes from the
small-signal equations of the output half at the solved g_m, g_mb and g_ds
(M_OS as a two-terminal stack with its body slope). The sigma estimate
adds in quadrature the pair term sqrt(2) (gm/ID) 3.9 mV um / sqrt(W L),
the current-factor term, the width and length term with one draw a
finger, the offset term (g_ds / I_D) sigma(V_X - V_Y) from M_B and M_OS,
and the I_AUX and I_OS terms through V_GS(B) and V_OS. A target missed at
any corner (the V_DS(REF) window with its margin, the tt window, tracking
above 10 mV, I_DD above 15.2 uA, R_OUT below 40 MOhm, I_BIAS more than
10 % from its value, sigma above 0.6 % and sigma(V_X - V_Y) above 1.2 mV at
tt) is printed and kept in sizes.tcl, and the design is still written.
A design file must list tt among its corners.

5 Results for rgc_mirror_10u
============================

The sizes that ``rgcsize size rgc_mirror_10u`` chose at commit 42a0d38 are
listed below beside the hand sizes that they replaced. M_B takes two
fingers and M_OS a stack of two or four segments since the matched layout
of doc/layout.rst. The two fingers raise V_GS(B) by 10 mV to 14 mV
through the narrower finger, and the trim narrowed M_OS from 7.78 um to
6.28 um to follow.

======== ======================= ======================= ===========================
device   rgcsize                 hand                    reason of the change
======== ======================= ======================= ===========================
M_REF    27.56 / 6.15, 4 fingers 26 / 6, 4 fingers       area from the sigma target
M_B      5.52 / 6.15, 2 fingers  5.2 / 6                 eq. (11)
M_CAS    61.25 / 1.75, 7 fingers same                    same rule
M_OS     6.28 / 6, 4 segments    5 / 6, 2 segments       offset budget of 1.2 mV
M_BIAS   6.89 / 6.15, 6 segments 6.5 / 6, 6 segments     M_REF's finger
M_PD     20 / 2.5, 10 fingers    same                    same rule
M_PA     80 / 2.5, 40 fingers    same                    same rule
M_PS     8 / 2.5, 4 of 4         same                    same rule
C_OS     two 20 um units         same                    1.2 pF
C_GO     six 28 um units         same                    7.1 pF
======== ======================= ======================= ===========================

The table below compares the prediction in sizes.tcl with the predict
testbench, which runs an operating point of the extracted netlist at every
corner, from the signoff run of ``make`` at commit 42a0d38. Voltages are
in mV.

======== ======== ======== ======== ======== ========== ========== =========
corner   V_OS     V_OS     V_DS     V_DS     V_DSAT     V_DSAT     tracking
         pred.    sim.     pred.    sim.     pred.      sim.       sim.
======== ======== ======== ======== ======== ========== ========== =========
tt       184.14   184.112  115.59   115.586  113.20     113.122    2.464
ss_hot   140.54   140.505  149.28   149.195  149.58     149.503    0.308
ff_cold  199.17   199.139  93.92    93.909   93.65      93.585     0.324
ss_cold  264.24   264.237  96.35    96.349   97.15      97.077     0.728
ff_hot   80.54    80.443   141.61   141.578  145.04     144.945    3.367
======== ======== ======== ======== ======== ========== ========== =========

The largest V_OS error is 0.097 mV (ff_hot) and the largest V_DS(REF)
error 0.085 mV (ss_hot), against the 15 mV limit and the 5 mV target.
The other predicted figures were compared with the signoff testbenches of
the same run, as the table below shows. tests/crosscheck.test holds these
comparisons with the bounds given.

=============================== ============= ============= ============ ======
figure                          predicted     simulated     difference   bound
=============================== ============= ============= ============ ======
I_DD at tt (uA)                 14.388        14.387        0.0 %        2 %
I_DD at ff_cold (uA)            14.465        14.464        0.0 %        2 %
R_OUT at tt (MOhm)              69.23         69.78         -0.8 %       25 %
R_OUT at ff_hot (MOhm)          41.39         44.41         -6.8 %       25 %
sigma of I_OUT / I_REF at tt    0.628 %       0.559 %       +12 %        30 %
=============================== ============= ============= ============ ======

The simulated sigma comes from the 30 Monte Carlo samples of signoff,
whose own relative spread is about 13 %.

The only predicted miss in sizes.tcl is the sigma target: 0.628 % against
0.6 % at tt, with M_REF at the 170 um2 end of its area range. The 1 %
limit holds with 0.559 % in the 30 samples.

5.1 Results for rgc_mirror_100u
-------------------------------

``rgcsize size rgc_mirror_100u`` sized the 100 uA mirror from the same
rules, with no hand edit. The sizes are listed below beside the 10 uA
ones.

======== ========================== ========================== ============================
device   100 uA                     10 uA                      rule
======== ========================== ========================== ============================
M_REF    87.8 / 1.95, 10 fingers    27.56 / 6.15, 4 fingers    area from the sigma target
M_B      17.56 / 1.95, 2 fingers    5.52 / 6.15, 2 fingers     eq. (11)
M_CAS    193.6 / 0.55, 20 fingers   61.25 / 1.75, 7 fingers    gate area kept, W/L with I_REF
M_OS     28.89 / 2, 4 segments      6.28 / 6, 4 segments       offset budget of 1.2 mV
M_BIAS   two stacks of 5 segments   one stack of 6 segments    M_REF's finger, I_BIAS
M_PD     63.2 / 0.8, 10 fingers     20 / 2.5, 10 fingers       gate area kept
M_PA     252.8 / 0.8, 40 fingers    80 / 2.5, 40 fingers       gate area kept
M_PS     25.28 / 0.8, 4 of 4        8 / 2.5, 4 of 4            gate area kept
C_OS     two 26 um units a side     two 20 um units a side     three times the M_B input
C_GO     eight 28 um units          six 28 um units            ten times the gcr capacitance
======== ========================== ========================== ============================

The table below compares the prediction with the predict testbench on the
extracted netlist at every corner, from the signoff run of the 100 uA
mirror in ``make`` at commit 61d37d2. Voltages are in mV.

======== ======== ======== ======== ======== ========== ========== =========
corner   V_OS     V_OS     V_DS     V_DS     V_DSAT     V_DSAT     tracking
         pred.    sim.     pred.    sim.     pred.      sim.       sim.
======== ======== ======== ======== ======== ========== ========== =========
tt       185.85   185.813  114.72   114.732  114.31     114.239    0.493
ss_hot   143.86   143.819  149.05   148.959  149.35     149.282    0.323
ff_cold  198.36   198.392  93.72    93.680   95.60      95.551     1.871
ss_cold  273.98   273.981  92.17    92.190   100.09     100.061    7.871
ff_hot   73.62    73.512   144.19   144.148  143.90     143.781    0.367
======== ======== ======== ======== ======== ========== ========== =========

The largest V_OS error is 0.108 mV (ff_hot) and the largest V_DS(REF)
error 0.091 mV (ss_hot). The predicted I_DD lies within 0.2 % of the op
testbench at every corner and R_OUT within 25 % of the ac testbench
(tests/crosscheck.test, which holds both mirrors to the bounds of
section 5). The tool misses its own targets for R_OUT (2.62 MOhm
predicted at ff_hot against a 4 MOhm target, twice the 2 MOhm limit) and
sigma (0.623 % against 0.6 %) and records both in sizes.tcl.

6 Benchmark
===========

``tclsh doc/rgcsize/benchmark.tcl`` at commit c70f29b, with the 10 tables
of the sign-off corners and the 4 of ``make tables-study`` built, on this
machine's 8 cores, gave the times below. It is a benchmark, not a test.

======================================== ==========
run                                      time
======================================== ==========
size stage, 5 corners                    7.09 s
of which sizing from the tables          1.57 s
of which exact-geometry sweeps           3.86 s
size stage, 7 corners (with sf and fs)   7.55 s
of which sizing from the tables          0.87 s
of which exact-geometry sweeps           4.74 s
ngspice operating point of the mirror    0.56 s a corner, 3.88 s for 7
sf and fs tables (``make tables-study``) 46 s
sign-off tables (``make tables``)        71 s
======================================== ==========

The size stage at seven corners made 2,032 table lookups and solved 31
operating points of the whole mirror from its sweeps, which as ngspice
runs would take about 17 s one after another. The goal of 2 s at seven
corners is missed by a factor of nearly four. The 56 exact-geometry
sweeps are separate ngspice processes, and the start-up of each (0.13 s
to 0.25 s, loading the PSP model) is about half of their time. In .ci/run
on a clean clone at commit 0260ada, limited to two cores, the ten sign-off
tables took 87 s.

The time of the sign-off tables comes from the ``make`` run that rebuilt
them, on the working tree later committed as e6586a7, on the same cores.

7 Limits
========

- The tables stop at V_DS = 50 mV and V_SB = 0.4 V. A lookup of M_REF
  below 50 mV, which only the length search and faulty designs reach,
  uses the 50 mV sweep.
- The prediction covers V_OUT = 0.6 V. The I_OUT error over the output
  range, the step and the power-up cases are left to the testbenches.
- The settling time of the step (a stretch row) reads 3243 ns at ff_hot
  at commit 42a0d38 (2932 ns at e6586a7), against 1358 ns with the hand
  sizes. The reading sits on a knife edge:
  I_OUT peaks at 10.104 uA, 0.04 % above the 1 % band. After the step V_OS
  must recover from 43 mV to 68 mV, because I_OS follows I_REF, with a time
  constant C_OS / g_os of about 1.1 us. An M_OS of a quarter of the area
  still gave 2783 ns in a trial run of the review (doc/design_review.rst,
  section 4). The sizing does not take settling into account.
- The ramp with the reference on gives 5.39 % at ff_cold at commit
  42a0d38 (4.25 % at e6586a7, 2.34 % with the hand sizes, limit 10 %).
  The larger M_OS is part of the cost (2.83 % with a quarter of its area
  in the trial of the review), and the matched layout added 46 fF of
  wiring to gcr.
- R_OUT rests on the r_ds of the pmos load of M_B, which the model
  overstates. With that r_ds brought down to an nmos's, the small-signal
  R_OUT of the tool falls to 22.8 MOhm at ff_hot (limit 20 MOhm). The study
  with limited pmos r_ds is pending. At 100 uA the shorter lengths that
  keep the gate areas give R_OUT 2.63 MOhm at ff_hot after extraction
  (limit 2 MOhm, tool target 4 MOhm), and a review run with the pmos r_ds
  limited gave 1.24 MOhm at ss_hot on the schematic (doc/design_review.rst,
  section 7, O1). The rules keep the gate areas of matching and the node
  capacitances, and nothing in them trades area for R_OUT.
- The choice of M_BIAS tests its 10 % window at tt only. At 100 uA, two
  stacks of five segments give I_BIAS 5.6 % to 8.5 % low over the corners.
- The length rules scale only the cascodes and the bias pmos. M_REF and
  M_B keep the area rule of the 10 uA mirror, and the power-up parts keep
  their own rules.
- The block grew from 12849 um2 to 16400 um2 with the tool's sizes, and
  to 23207 um2 with the matched layout (doc/layout.rst, section 4).
- The trim range of M_OS (1.27 times each way) was used four steps out of
  six. A wider range would let the trim hide a doubled M_B from the
  vdsat_tracking row (27.6 mV at 2.5 times), so a change of the range must
  rerun the faults check.
