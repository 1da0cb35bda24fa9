# ------------------------------------------------------------------------
# predict.test
# Solver, output resistance, mismatch terms and predicted misses
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {corners sweep predict sigma size sizes_file} {
    source [file join $root tool $part.tcl]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# ---------------------------------------------------------------- linear solve

test predict-1.1 {a small system solves} -body {
    set x [rgc::solve_linear {{2 1 0} {1 3 1} {0 1 4}} {3 5 5}]
    list [near [lindex $x 0] 1 1e-12] [near [lindex $x 1] 1 1e-12] [near [lindex $x 2] 1 1e-12]
} -result {ok ok ok}

test predict-1.2 {a singular system fails} -body {
    rgc::solve_linear {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result "*singular*"

proc broken_current {role vgs vds vsb} {
    error "broken model of $role"
}
proc outside_current {role vgs vds vsb} {
    return -code error -errorcode {RGC WINDOW} "outside the sweep of $role"
}
set case_bias {vdd 1.2 vout 0.6 iref 10e-6 iaux 2e-6 ios 50e-9 ibias 0.5e-6}
set case_guess {in 0.3 x 0.12 gcr 0.6 gbr 0.3 pb 0.8 y 0.12 gco 0.6 gbo 0.3}

test predict-1.3 {an error of the device model is passed on, not taken for a window} -body {
    catch {rgc::solve_op broken_current $case_bias $case_guess} message options
    list $message [lrange [dict get $options -errorcode] 0 1]
} -result {{broken model of ref} NONE}

test predict-1.4 {a first guess outside the device data is a window error} -body {
    catch {rgc::solve_op outside_current $case_bias $case_guess} message options
    list [string match "*first guess lies outside*" $message] [lrange [dict get $options -errorcode] 0 1]
} -result {1 {RGC WINDOW}}

# ---------------------------------------------------------------- output resistance

# With M_B off (no gain) and the offset diode open, the output is a plain
# cascode: R = r_cas + r_out + (gm + gmb) r_cas r_out.
proc plain_cascode {gm gmb gds gds_out} {
    set conductance [dict create gm_cas $gm gmb_cas $gmb gds_cas $gds \
        g_os 0.0 s_os 0.0 gds_out $gds_out gm_b 0.0 gds_b 1e-9 gds_pa 1e-9 gds_ps 1e-9]
    return [rgc::output_resistance $conductance {}]
}

test predict-2.1 {a plain cascode matches the textbook formula} -body {
    set r_cas 1e6
    set r_out 2e5
    set expected [expr {$r_cas + $r_out + (2e-4 + 4e-5) * $r_cas * $r_out}]
    near [plain_cascode 2e-4 4e-5 [expr {1 / $r_cas}] [expr {1 / $r_out}]] $expected [expr {1e-9 * $expected}]
} -result ok

# Regulated: the gate of the cascode moves by -A times y, with
# A = gm_b / (gds_b + gds_pa), and the diode ties gbo to y. Then
# R = r_cas + r_out + (gm (1 + A) + gmb) r_cas r_out.
test predict-2.2 {the loop gain multiplies the cascode gain} -body {
    set gm 2e-4; set gmb 4e-5; set gds 1e-6; set gds_out 5e-6
    set gm_b 3e-5; set gds_b 1e-7; set gds_pa 2e-8
    set gain [expr {$gm_b / ($gds_b + $gds_pa)}]
    set conductance [dict create gm_cas $gm gmb_cas $gmb gds_cas $gds \
        g_os 1.0 s_os 0.0 gds_out $gds_out gm_b $gm_b gds_b $gds_b gds_pa $gds_pa gds_ps 1e-15]
    set r [rgc::output_resistance $conductance {}]
    set expected [expr {1 / $gds + 1 / $gds_out + ($gm * (1 + $gain) + $gmb) / $gds / $gds_out}]
    near [expr {$r / $expected}] 1.0 1e-4
} -result ok

test predict-2.3 {a negative output conductance fails} -body {
    plain_cascode -2e-4 0.0 1e-6 5e-6
} -returnCodes error -match glob -result "*not positive*"

# ---------------------------------------------------------------- mismatch terms

set case_sizes [dict create \
    ref {w 26.0 l 6.0 nf 4 stack 1} b {w 5.2 l 6.0 nf 1 stack 1} \
    os {w 5.0 l 6.0 nf 1 stack 2} pa {w 80.0 l 2.5 nf 40 stack 1} \
    ps {w 8.0 l 2.5 nf 4 stack 4}]
set case_point [dict create gm_id_ref 13.0 gds_id_ref 2.0 gm_id_b 13.0 gm_id_os 25.0 \
    gm_id_pa 15.0 gm_id_ps 15.0 iref 10e-6 ios 50e-9]

# By hand: sqrt(2) 13 3.9 mV / sqrt(156) = 0.5740 %; sqrt(2) 0.5 % / sqrt(156)
# = 0.0566 %.
test predict-3.1 {pair and current-factor terms by hand} -body {
    set terms [dict get [rgc::sigma_terms $case_sizes $case_point] sigma_terms]
    list [near [dict get $terms pair] 0.5740 0.0005] [near [dict get $terms beta] 0.0566 0.0005]
} -result {ok ok}

# By hand: M_B gate sigma hypot(3.9, 5/13) mV / sqrt(31.2) = 0.7016 mV, M_OS
# hypot(3.9, 5/25) / sqrt(60) = 0.5042 mV, times sqrt(2) for the pair:
# 1.2218 mV, and 2 /V of it is 0.2444 %.
test predict-3.2 {offset term by hand} -body {
    set terms [dict get [rgc::sigma_terms $case_sizes $case_point] sigma_terms]
    near [dict get $terms offset] 0.2444 0.0005
} -result ok

test predict-3.3 {the total is the quadrature sum of the terms} -body {
    set result [rgc::sigma_terms $case_sizes $case_point]
    set sum 0.0
    dict for {name value} [dict get $result sigma_terms] {
        set sum [expr {$sum + $value ** 2}]
    }
    near [dict get $result sigma_pct] [expr {sqrt($sum)}] 1e-9
} -result ok

test predict-3.4 {a larger M_REF lowers the pair term by the square root of the area} -body {
    set larger [dict replace $case_sizes ref {w 52.0 l 6.0 nf 8 stack 1}]
    set small [dict get [rgc::sigma_terms $case_sizes $case_point] sigma_terms pair]
    set large [dict get [rgc::sigma_terms $larger $case_point] sigma_terms pair]
    near [expr {$small / $large}] [expr {sqrt(2.0)}] 1e-9
} -result ok

# ---------------------------------------------------------------- predicted misses

set case_design [dict create name case_mirror corners {tt ss_hot} i_bias_ua 0.5 targets {
    iout_error_pct 0.5 rout_mohm 40 sigma_pct 0.6 vds_ref_tt_mv {110 150}
    vds_ref_window_mv {60 200} vds_ref_margin_mv 20 vdsat_tracking_mv 10
    prediction_mv 5 idd_ua 15.2}]

proc case_point {args} {
    return [dict merge [dict create vds_ref_mv 120.0 vdsat_ref_mv 118.0 idd_ua 14.4 \
        rout_mohm 60.0 sigma_pct 0.55 ibias_ua 0.5 sigma_vxy_mv 1.0] $args]
}

proc miss_rows {tt hot} {
    set rows {}
    foreach miss [rgc::predicted_misses $::case_design [dict create tt $tt ss_hot $hot]] {
        lappend rows [lrange $miss 0 1]
    }
    return $rows
}

test predict-4.1 {a design inside every target has no miss} -body {
    miss_rows [case_point] [case_point vds_ref_mv 170.0 vdsat_ref_mv 165.0]
} -result {}

test predict-4.2 {V_DS(REF) at 180 mV passes, 180.1 mV is flagged} -body {
    list [miss_rows [case_point] [case_point vds_ref_mv 180.0 vdsat_ref_mv 180.0]] \
         [miss_rows [case_point] [case_point vds_ref_mv 180.1 vdsat_ref_mv 180.1]]
} -result {{} {{vds_ref ss_hot}}}

test predict-4.3 {V_DS(REF) at 80 mV passes, 79.9 mV is flagged, at either corner} -body {
    list [miss_rows [case_point vds_ref_mv 110.0 vdsat_ref_mv 110.0] [case_point vds_ref_mv 80.0 vdsat_ref_mv 80.0]] \
         [miss_rows [case_point vds_ref_mv 110.0 vdsat_ref_mv 110.0] [case_point vds_ref_mv 79.9 vdsat_ref_mv 79.9]] \
         [miss_rows [case_point vds_ref_mv 79.9 vdsat_ref_mv 79.9] [case_point vds_ref_mv 110.0 vdsat_ref_mv 110.0]]
} -result {{} {{vds_ref ss_hot}} {{vds_ref tt} {vds_ref tt}}}

test predict-4.4 {the tt window applies at tt alone} -body {
    list [miss_rows [case_point vds_ref_mv 109.9 vdsat_ref_mv 109.9] [case_point]] \
         [miss_rows [case_point] [case_point vds_ref_mv 109.9 vdsat_ref_mv 109.9]]
} -result {{{vds_ref tt}} {}}

test predict-4.5 {tracking of 10 mV passes, 10.1 mV is flagged} -body {
    list [miss_rows [case_point vdsat_ref_mv 110.0] [case_point]] \
         [miss_rows [case_point] [case_point vdsat_ref_mv 109.9]]
} -result {{} {{vdsat_tracking ss_hot}}}

test predict-4.6 {supply of 15.2 uA passes, 15.201 uA is flagged} -body {
    list [miss_rows [case_point idd_ua 15.2] [case_point]] \
         [miss_rows [case_point] [case_point idd_ua 15.201]]
} -result {{} {{supply ss_hot}}}

test predict-4.7 {R_OUT of 40 MOhm passes, 39.99 MOhm is flagged} -body {
    list [miss_rows [case_point rout_mohm 40.0] [case_point]] \
         [miss_rows [case_point rout_mohm 39.99] [case_point]]
} -result {{} {{rout tt}}}

proc rule_rows {tt hot} {
    set design $::case_design
    set rows {}
    foreach miss [rgc::predicted_misses $design [dict create tt $tt ss_hot $hot] {sigma_vxy_mv 1.2}] {
        lappend rows [lrange $miss 0 1]
    }
    return $rows
}

test predict-4.9 {I_BIAS 10 % from its value passes, just past is flagged, at either corner} -body {
    list [rule_rows [case_point ibias_ua 0.55] [case_point ibias_ua 0.45]] \
         [rule_rows [case_point ibias_ua 0.5501] [case_point ibias_ua 0.5]] \
         [rule_rows [case_point ibias_ua 0.5] [case_point ibias_ua 0.4499]]
} -result {{} {{bias tt}} {{bias ss_hot}}}

test predict-4.10 {sigma(V_X - V_Y) of 1.2 mV passes, 1.201 mV is flagged} -body {
    list [rule_rows [case_point sigma_vxy_mv 1.2] [case_point]] \
         [rule_rows [case_point sigma_vxy_mv 1.201] [case_point]]
} -result {{} {{sigma_vxy tt}}}

test predict-4.8 {sigma of 0.6 % passes, 0.601 % is flagged, at tt only} -body {
    list [miss_rows [case_point sigma_pct 0.6] [case_point]] \
         [miss_rows [case_point sigma_pct 0.601] [case_point]] \
         [miss_rows [case_point] [case_point sigma_pct 0.9]]
} -result {{} {{sigma tt}} {}}

# ---------------------------------------------------------------- sweep grids

# A grid of a made-up device whose current is exp(20 vgs) (1 + vds) and
# whose vth is 0.3 + 0.1 vsb
proc case_grid {} {
    set grid [dict create role case single 1 vgs {0.2 0.01 11} vds {0.1 0.1 4} vsb {0.0 0.1 3}]
    set ids {}
    set vths {}
    foreach vsb {0.0 0.1 0.2} {
        foreach vds {0.1 0.2 0.3 0.4} {
            for {set index 0} {$index < 11} {incr index} {
                set vgs [expr {0.2 + 0.01 * $index}]
                lappend ids [expr {exp(20 * $vgs) * (1 + $vds)}]
                lappend vths [expr {0.3 + 0.1 * $vsb}]
            }
        }
    }
    dict set grid values [dict create id $ids vth $vths]
    return $grid
}

test predict-5.1 {interpolation on a made-up grid} -body {
    set point [rgc::sweep_eval [case_grid] 0.255 0.2 0.15]
    list [near [expr {[dict get $point id] / (exp(20 * 0.255) * 1.2)}] 1.0 1e-9] \
         [near [dict get $point vth] 0.315 1e-9]
} -result {ok ok}

test predict-5.2 {a grid corner is exact} -body {
    set point [rgc::sweep_eval [case_grid] 0.3 0.4 0.2]
    near [expr {[dict get $point id] / (exp(6.0) * 1.4)}] 1.0 1e-12
} -result ok

test predict-5.3 {V_GS just past the grid fails} -body {
    rgc::sweep_eval [case_grid] 0.301 0.2 0.1
} -returnCodes error -match glob -result "*V_GS = 0.3010 V lies outside the sweep of case*"

test predict-5.4 {V_SB just under the grid fails} -body {
    rgc::sweep_eval [case_grid] 0.25 0.2 -0.001
} -returnCodes error -match glob -result "*V_SB = -0.0010 V lies outside*"

test predict-5.5 {V_DS just past the grid fails} -body {
    rgc::sweep_eval [case_grid] 0.25 0.401 0.1
} -returnCodes error -match glob -result "*V_DS = 0.4010 V lies outside*"

test predict-5.6 {axes snap outward to their step} -body {
    list [rgc::sweep_axis 0.2031 0.3049 0.005] [rgc::sweep_axis -0.05 0.1 0.01]
} -result {{0.2 0.005 22} {0.0 0.01 11}}

# ---------------------------------------------------------------- rules

test predict-6.1 {an unknown rule fails} -body {
    rgc::design_rules [dict create name case_mirror rules {nokit_rule 3}]
} -returnCodes error -match glob -result "*unknown rule 'nokit_rule'*"

test predict-6.2 {a garbled rules dict fails} -body {
    rgc::design_rules [dict create name case_mirror rules {cas_ratio}]
} -returnCodes error -match glob -result "*rules is garbled*"

test predict-6.3 {a rule of the design overrides the default} -body {
    dict get [rgc::design_rules [dict create name case_mirror rules {cas_ratio 20}]] cas_ratio
} -result 20

test predict-6.4 {MIM units cover the capacitance, one more past it} -body {
    set unit [rgc::mim_unit_f 20]
    list [dict get [rgc::mim_units [expr {2 * $unit}] 20] units] \
         [dict get [rgc::mim_units [expr {2.001 * $unit}] 20] units] \
         [near [expr {1e15 * $unit}] 603.2 0.01]
} -result {2 3 ok}

test predict-6.5 {C_OS keeps its 20 um units up to two, just past them the units grow} -body {
    set unit [rgc::mim_unit_f 20]
    list [rgc::mim_units_within [expr {2 * $unit}] 20 2] \
         [rgc::mim_units_within [expr {2.001 * $unit}] 20 2]
} -result {{w 20 l 20 units 2} {w 21 l 21 units 2}}

test predict-6.6 {units that would pass 30 um are 30 um units, more of them} -body {
    set unit [rgc::mim_unit_f 30]
    list [rgc::mim_units_within [expr {2 * $unit}] 20 2] \
         [rgc::mim_units_within [expr {2.001 * $unit}] 20 2]
} -result {{w 30 l 30 units 2} {w 30 l 30 units 3}}

test predict-6.7 {a garbled count of units fails} -body {
    rgc::mim_units_within 1e-12 20 two
} -returnCodes error -match glob -result "*largest count of MIM units*"

# ---------------------------------------------------------------- choices

test predict-7.1 {the least value is found in either order} -body {
    list [rgc::least_index {3.0 1.0 2.0}] [rgc::least_index {1.0 3.0}] [rgc::least_index {3.0 1.0}] \
         [rgc::least_index {2.0 2.0}]
} -result {1 0 1 0}

test predict-7.2 {no value to choose from fails} -body {
    rgc::least_index {}
} -returnCodes error -match glob -result "*no value*"

test predict-7.3 {stacks of M_BIAS are tried nearest first, in either order} -body {
    list [rgc::nearest_order {0.3e-7 0.1e-7 Inf 0.2e-7}] [rgc::nearest_order {0.2e-7 Inf 0.1e-7 0.3e-7}] \
         [rgc::nearest_order {Inf Inf}]
} -result {{1 3 0} {2 0 3} {}}

# candidate: device enough tracks inside spread
test predict-7.4 {the least spread wins among candidates that meet every need, in either order} -body {
    set a {A 1 1 1 0.008}
    set b {B 1 1 1 0.005}
    list [lindex [rgc::os_choice [list $a $b]] 0] [lindex [rgc::os_choice [list $b $a]] 0]
} -result {B B}

test predict-7.5 {a candidate inside the window beats one of less spread outside it} -body {
    set a {A 1 1 0 0.004}
    set b {B 1 1 1 0.008}
    list [lindex [rgc::os_choice [list $a $b]] 0] [lindex [rgc::os_choice [list $b $a]] 0]
} -result {B B}

test predict-7.6 {the window goes before the tracking, in either order} -body {
    set a {A 1 0 1 0.025}
    set b {B 1 1 0 0.012}
    list [lindex [rgc::os_choice [list $a $b]] 0] [lindex [rgc::os_choice [list $b $a]] 0]
} -result {B B}

test predict-7.7 {area goes last: a small M_OS is taken only when no large one exists} -body {
    set a {A 0 1 1 0.002}
    set b {B 1 0 0 0.030}
    list [lindex [rgc::os_choice [list $a $b]] 0] [lindex [rgc::os_choice [list $a]] 0]
} -result {B A}

test predict-7.8 {no candidate fails} -body {
    rgc::os_choice {}
} -returnCodes error -match glob -result "*no M_OS candidate*"

# ---------------------------------------------------------------- width trim of M_OS

# tracks of the sized width and of one step down and one up, corner ->
# {V_X V_DSAT} in mV
proc trim {tracks} {
    return [rgc::trim_choice $::case_design $tracks {-2 -1 1 2} 2]
}
proc track {tt hot} {
    return [dict create tt $tt ss_hot $hot]
}

test predict-8.1 {the least worst tracking wins, in either order} -body {
    set sized [track {120 112} {150 144}]
    set good  [track {118 112} {146 144}]
    list [lindex [trim [list $sized $good {} {} {}]] 0] [lindex [trim [list $good $sized {} {} {}]] 0]
} -result {1 0}

test predict-8.2 {a width that leaves the tt window is passed over} -body {
    set inside  [track {112 110} {150 146}]
    set outside [track {108 109} {146 146}]
    trim [list $inside $outside {} {} {}]
} -result {0 {}}

test predict-8.3 {a width past the window edge with its margin is passed over} -body {
    set inside  [track {120 118} {180.0 170}]
    set outside [track {120 118} {180.1 178}]
    list [trim [list $inside $outside {} {} {}]] [lindex [trim [list $outside $inside {} {} {}]] 0]
} -result {{0 {}} 1}

test predict-8.4 {with no width inside the windows the least worst is taken and flagged} -body {
    set a [track {108 100} {150 146}]
    set b [track {109 108} {150 146}]
    lassign [trim [list $a $b {} {} {}]] index misses
    list $index [lindex $misses 0 0]
} -result {1 os_trim}

test predict-8.5 {a width at the edge of the trim range is flagged} -body {
    set sized [track {120 110} {150 140}]
    set edge  [track {115 114} {145 144}]
    lassign [trim [list $sized {} {} {} $edge]] index misses
    list $index [string match "*edge of its trim range (2 steps)*" [lindex $misses 0 2]]
} -result {4 1}

test predict-8.6 {no width that can be evaluated fails} -body {
    trim {{} {} {} {} {}}
} -returnCodes error -match glob -result "*no width of M_OS could be evaluated*"

# ---------------------------------------------------------------- M_BIAS variants

# currents in A against a 5 uA target, tolerance 10 %
test predict-9.1 {fewest fingers first among the variants within the tolerance} -body {
    rgc::bias_order {4.1e-6 6.3e-6 4.95e-6 5.3e-6} {1 1 2 2} 5e-6 0.1
} -result {2 3 0 1}

test predict-9.2 {among equal finger counts within the tolerance the nearest leads, in either order} -body {
    list [rgc::bias_order {5.3e-6 4.8e-6} {1 1} 5e-6 0.1] [rgc::bias_order {4.8e-6 5.3e-6} {1 1} 5e-6 0.1]
} -result {{1 0} {0 1}}

test predict-9.3 {one finger within the tolerance beats two fingers nearer, in either order} -body {
    list [rgc::bias_order {5.45e-6 5.0e-6} {1 2} 5e-6 0.1] [rgc::bias_order {5.0e-6 5.45e-6} {2 1} 5e-6 0.1]
} -result {{0 1} {1 0}}

test predict-9.4 {a current just past the tolerance loses its place to one just inside} -body {
    list [rgc::bias_order {5.51e-6 4.51e-6} {1 2} 5e-6 0.1] [rgc::bias_order {4.49e-6 5.49e-6} {1 2} 5e-6 0.1]
} -result {{1 0} {1 0}}

test predict-9.5 {with none within the tolerance the nearest leads, unsolved variants left out} -body {
    rgc::bias_order {4.1e-6 Inf 6.3e-6} {1 2 2} 5e-6 0.1
} -result {0 2}

test predict-9.6 {a garbled current fails} -body {
    rgc::bias_order {4.1e-6 abc} {1 2} 5e-6 0.1
} -returnCodes error -match glob -result "*M_BIAS current of variant 1 is not a number*"

test predict-9.7 {currents and finger counts of unequal length fail} -body {
    rgc::bias_order {4.1e-6 5e-6} {1} 5e-6 0.1
} -returnCodes error -match glob -result "*2 currents against 1 finger counts*"

cleanupTests
