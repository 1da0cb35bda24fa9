# ------------------------------------------------------------------------
# benches.test
# Testbench measurements run on ideal stand-in cells
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set standins [file join $cases benches]

# ---------------------------------------------------------------- emitted decks

set design_text [slurp [file join $cases emit case_mirror.tcl]]
set sizes_text  [slurp [file join $cases emit case_sizes.tcl]]
set emitted     [case_tree case_mirror $design_text $sizes_text]
run_tool $emitted emit case_mirror --sizes designs/case_mirror/sizes.tcl

# Runs a scratch copy of BENCH with what signoff adds below its title line
# and returns {status output figures}. The kit pmos of the benches that
# feed IN or load OUT from a mirror is replaced by an ideal stand-in.
proc run_bench {bench cell {vdd {}}} {
    require_tool ngspice
    set deck [file join $::emitted build views case_mirror benches $bench.sp]
    set lines [split [slurp $deck] \n]

    set includes [list $cell]
    if {$bench in {startup powerup lateload vddstep starve}} {
        set includes [list feed_pmos.sp $cell]
    }
    # The vdd_step_overshoot row runs the vddstep bench at 1.32 V
    if {$vdd eq {}} {
        set vdd [expr {$bench eq {vddstep} ? 1.32 : 1.2}]
    }
    set head [list [lindex $lines 0] ".param vdd=$vdd"]
    foreach name $includes {
        lappend head ".include [file join $::standins $name]"
    }
    set dir [scratch]
    spill [file join $dir $bench.sp] [join [concat $head [lrange $lines 1 end]] \n]

    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $bench.sp 2>@1} output]
    cd $here

    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $output $figures]
}

# Figures of a run that miss their hand values
proc misses {bench cell expected {vdd {}}} {
    set figures [lindex [run_bench $bench $cell $vdd] 2]
    set wrong {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend wrong "$name not printed"
            continue
        }
        set printed [dict get $figures $name]
        if {![string is double -strict $printed] || abs($printed - $value) > $tolerance} {
            lappend wrong "$name = $printed, hand value $value"
        }
    }
    return $wrong
}

# ---------------------------------------------------------------- hand values

# The floor stand-ins are straight between the sweep points around each
# crossing, so the interpolated floor is exact to rounding. The ripple is
# sampled at most 20 ns apart, so each extreme of the 1 MHz sine reads at
# least cos(pi 20 ns / 1 us) = 0.998 of its peak and 30 mV reads no lower
# than 29.94 mV.

#   no.  bench    stand-in                  figure                hand    tolerance
set runs {
    1.1  op       linear_high.sp           {vds_ref_mv            200     0.01
                                            idd_ua                15      0.01
                                            iout_ratio_pct        101     0.01
                                            vin_mv                500     0.01}
    1.2  op       linear_low.sp            {iout_ratio_pct        99      0.01}

    2.1  dc       linear_high.sp           {iout_error_pct        1.15    0.005}
    2.2  dc       linear_low.sp            {iout_error_pct        1.10    0.005}

    3.1  ac       linear_high.sp           {rout_mohm             40      0.01}
    3.2  ac       linear_low.sp            {rout_mohm             25      0.01
                                            rout_top_mohm         25      0.01}
    3.3  ac       linear_high.sp           {rout_top_mohm         40      0.01}
    3.4  ac       rout_bend.sp             {rout_mohm             40      0.01
                                            rout_top_mohm         20      0.01}
    3.5  ac       rout_abort.sp            {rout_mohm             40      0.01}

    4.1  tran     step_one_peak.sp         {settle_ns             294     1.5
                                            overshoot_pct         20      0.05}
    4.2  tran     step_larger_first.sp     {settle_ns             1283.3  1.5
                                            overshoot_pct         20      0.05}
    4.3  tran     step_larger_second.sp    {settle_ns             1287.5  1.5
                                            overshoot_pct         16      0.05}
    4.4  tran     step_dip_inside.sp       {settle_ns             290     1.5}
    4.5  tran     step_dip_outside.sp      {settle_ns             3000    1.5}
    4.6  tran     step_down_bump.sp        {settle_ns             1       1.5
                                            settle_down_ns        295     1.5
                                            overshoot_pct         0       0.05}
    4.7  tran     step_one_peak.sp         {settle_down_ns        1       1.5}

    5.1  startup  start_plain.sp           {startup_us            3       0.015
                                            turnon_overshoot_pct  0       0.05}
    5.2  startup  start_larger_first.sp    {startup_us            7.0875  0.015}
    5.3  startup  start_larger_second.sp   {startup_us            7.0967  0.015}
    5.4  startup  start_dip_inside.sp      {startup_us            3       0.015}
    5.5  startup  start_dip_outside.sp     {startup_us            8.0033  0.015}
    5.6  startup  start_below_half.sp      {startup_us            20      0.001
                                            turnon_overshoot_pct  0       0.05}
    5.7  startup  start_above_half.sp      {startup_us            3       0.015
                                            turnon_overshoot_pct  0       0.05}
    5.8  startup  turnon_larger_first.sp   {turnon_overshoot_pct  25      0.05}
    5.9  startup  turnon_larger_second.sp  {turnon_overshoot_pct  15      0.05}
    5.10 startup  rampon_peak.sp           {rampon_overshoot_pct        30  0.05
                                            turnon_overshoot_pct        0   0.05
                                            early_turnon_overshoot_pct  30  0.05}
    5.11 startup  early_larger_first.sp    {rampon_overshoot_pct        25  0.05
                                            early_turnon_overshoot_pct  25  0.05}
    5.12 startup  early_larger_second.sp   {rampon_overshoot_pct        15  0.05
                                            early_turnon_overshoot_pct  15  0.05}
    5.13 startup  start_plain.sp           {rampon_overshoot_pct        0   0.05
                                            early_turnon_overshoot_pct  0   0.05}

    7.1  powerup  powerup_fast.sp          {iref_first_overshoot_pct    12     0.1}
    7.2  lateload powerup_fast.sp          {late_load_overshoot_pct     0      0.05}
    7.3  vddstep  powerup_fast.sp          {vdd_step_overshoot_pct      2.4    0.05}
    7.4  powerup  powerup_slow.sp          {iref_first_overshoot_pct    20     0.2}
    7.5  lateload powerup_slow.sp          {late_load_overshoot_pct     20     0.2}
    7.6  vddstep  powerup_slow.sp          {vdd_step_overshoot_pct      18.18  0.2}
    7.7  powerup  powerup_load.sp          {iref_first_overshoot_pct    12     0.1}
    7.8  lateload powerup_load.sp          {late_load_overshoot_pct     12     0.1}
    7.9  vddstep  powerup_load.sp          {vdd_step_overshoot_pct      0      0.05}
    7.10 powerup  start_plain.sp           {iref_first_overshoot_pct    0      0.05}
    7.11 lateload start_plain.sp           {late_load_overshoot_pct     0      0.05}
    7.12 vddstep  start_plain.sp           {vdd_step_overshoot_pct      0      0.05}

    8.1  floor    floor_ramp.sp            {vout_floor_mv         148.5   0.01}
    8.2  floor    floor_first.sp           {vout_floor_mv         4.949   0.01}
    8.3  floor    floor_inside.sp          {vout_floor_mv         0       0.01}
    8.4  floor    floor_outside.sp         {vout_floor_mv         300.099 0.01}
    8.5  floor    floor_bump_inside.sp     {vout_floor_mv         148.5   0.01}
    8.6  floor    floor_bump_outside.sp    {vout_floor_mv         703.333 0.01}
    8.7  floor    floor_top.sp             {vout_floor_mv         1200    0.01}
    8.8  floor    linear_low.sp            {vout_floor_mv         600     0.01}
    8.9  floor    linear_high.sp           {vout_floor_mv         1200    0.01}

    9.1  starve   starve_middle.sp         {starved_load_ripple_mv      30     0.06}
    9.2  starve   starve_first.sp          {starved_load_ripple_mv      24     0.06}
    9.3  starve   starve_last.sp           {starved_load_ripple_mv      18     0.06}
    9.4  starve   starve_early.sp          {starved_load_ripple_mv      0      0.001}
    9.5  starve   starve_late.sp           {starved_load_ripple_mv      30     0.06}
    9.6  starve   starve_steady.sp         {starved_load_ripple_mv      0      0.001}
}

foreach {number bench cell expected} $runs {
    test benches-$number "$bench bench on [file rootname $cell]" -body {
        misses $bench $cell $expected
    } -result {}
}

# A supply off the 5 mV grid ends the sweep at 1.2 V, short of the supply
# but complete
test benches-8.10 {floor bench on floor_top with VDD at 1.2025 V} -body {
    misses floor floor_top.sp {vout_floor_mv 1200 0.01} 1.2025
} -result {}

# ---------------------------------------------------------------- missing cell

# A run without the cell must stop on an error and print no figure
set number 0
foreach cell {no_such_cell.sp no_cell.sp} {
    foreach bench {op dc ac tran startup powerup lateload vddstep floor starve} {
        test benches-6.[incr number] "$bench bench with [file rootname $cell] prints nothing" -body {
            lassign [run_bench $bench $cell] status output figures
            list [expr {$status != 0 && [regexp -nocase {error} $output]}] $figures
        } -result {1 {}}
    }
}

test benches-6.[incr number] {an absent inner node voids vds_ref_mv} -body {
    lassign [run_bench op no_inner_node.sp] status output figures
    list [regexp -nocase {error} $output] [dict exists $figures vds_ref_mv]
} -result {1 0}

# A run that aborts part of the way must print no figure of its own
foreach {bench cell figure} {
    floor   floor_abort.sp          vout_floor_mv
    floor   floor_abort_last.sp     vout_floor_mv
    ac      rout_abort.sp           rout_top_mohm
    starve  starve_abort_first.sp   starved_load_ripple_mv
    starve  starve_abort_middle.sp  starved_load_ripple_mv
    starve  starve_abort_last.sp    starved_load_ripple_mv
    dc      floor_abort.sp          iout_error_pct
    tran    time_abort.sp           settle_ns
    startup time_abort.sp           startup_us
    powerup time_abort.sp           iref_first_overshoot_pct
    lateload time_abort.sp          late_load_overshoot_pct
    vddstep time_abort.sp           vdd_step_overshoot_pct
} {
    test benches-6.[incr number] "$bench bench on [file rootname $cell] prints no $figure" -body {
        lassign [run_bench $bench $cell] status output figures
        list [regexp -nocase {error} $output] [dict exists $figures $figure]
    } -result {1 0}
}

cleanupTests
