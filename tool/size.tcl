# ------------------------------------------------------------------------
# size.tcl
# Sizing of the mirror from the gm/ID tables
# ------------------------------------------------------------------------

namespace eval rgc {
    variable tool_version 1.0

    # Sizing rules. A design file may override any of them in its own
    # rules dict.
    variable default_rules {
        ref_area_um2        {150 170}
        ref_l_um            {1.0 10.0}
        vdsat_step_mv       5
        finger_max_um       10
        scale_ua            10
        cas_l_um            1.75
        cas_ratio           35
        os_l_um             {2 4 6 8 10}
        os_stack            {2 4}
        pmos_l_um           2.5
        pmos_finger_um      2
        pd_fingers          10
        sigma_vxy_mv        1.2
        cos_unit_um         20
        cos_units_max       2
        cos_factor          3
        cgo_unit_um         28
        cgo_ratio           10
        cgo_wiring_pf       0.1
        clamp_w_um          1
        clamp_l_ua_um       50
        hold_sense_na       20
        hold_sense_w_um     2
        hold_trip_ratio     9
        hold_inverter_um    {0.3 2}
        hold_release_um     {0.3 30}
        hold_cap_um         {5 5}
        hold_switch_um2     2.5
        hold_switch_ua      2
        hold_diode_ratio    6
        cgr_um              {20 10 2}
        bias_variants       2
        bias_tolerance      0.1
        os_trim_step        0.04
        os_trim_steps       6
    }

    # cap_cmim, cornerCAP.lib at cap_typ: area and perimeter terms
    variable mim_area_ff      1.5
    variable mim_perimeter_ff 0.04

    # grids of lengths and widths, um
    variable l_grid 0.05
    variable w_grid 0.01

    # narrowest power-up device, um
    variable powerup_w_min 0.3

    variable handles {}
}

# ------------------------------------------------------------------------
# Rules and tables

proc rgc::design_rules {design} {
    variable default_rules
    set rules $default_rules
    if {[dict exists $design rules]} {
        set own [dict get $design rules]
        if {[catch {dict size $own}]} {
            fail "design [dict get $design name]: rules is garbled"
        }
        dict for {key value} $own {
            if {![dict exists $default_rules $key]} {
                fail "design [dict get $design name]: unknown rule '$key'"
            }
            dict set rules $key $value
        }
    }
    return $rules
}

proc rgc::open_tables {corners dir} {
    variable handles
    set handles {}
    foreach kind {nmos pmos} {
        foreach corner $corners {
            dict set handles $kind $corner [table_open sg13_lv_$kind $corner $dir]
        }
    }
    return $handles
}

proc rgc::lookup {kind corner l wf vds vsb id_w} {
    variable handles
    return [table_at [dict get $handles $kind $corner] $l $wf $vds $vsb $id_w]
}

proc rgc::lookup_vgs {kind corner l wf vds vsb vgs} {
    variable handles
    return [table_vgs [dict get $handles $kind $corner] $l $wf $vds $vsb $vgs]
}

# Point of a device at a current. A stack of k segments is looked up as
# one segment at k times the current, which holds while every segment
# shares the gate and the channel is long.
proc rgc::device_at {kind corner device vds vsb current} {
    set wf [expr {double([dict get $device w]) / [dict get $device nf]}]
    set density [expr {[dict get $device stack] * $current / [dict get $device w]}]
    return [lookup $kind $corner [dict get $device l] $wf $vds $vsb $density]
}

# Diode-connected device: V_DS follows V_GS
proc rgc::diode_at {kind corner device vsb current} {
    set vds 0.3
    for {set step 0} {$step < 40} {incr step} {
        set point [device_at $kind $corner $device [expr {max(0.05, $vds)}] $vsb $current]
        set next [dict get $point vgs]
        if {abs($next - $vds) < 1e-5} break
        set vds $next
    }
    return $point
}

proc rgc::snap {value grid} {
    return [expr {round($value / $grid) * $grid}]
}

proc rgc::fet {w l nf {stack 1}} {
    variable w_grid
    variable l_grid
    set finger [snap [expr {double($w) / $nf}] $w_grid]
    return [dict create w [format %.4g [expr {$finger * $nf}]] \
        l [format %.4g [snap $l $l_grid]] nf $nf stack $stack]
}

proc rgc::even_fingers {w rules} {
    set most [dict get $rules finger_max_um]
    return [expr {2 * int(ceil($w / (2.0 * $most) - 1e-9))}]
}

proc rgc::any_fingers {w rules} {
    set most [dict get $rules finger_max_um]
    return [expr {max(1, int(ceil($w / double($most) - 1e-9)))}]
}

# Segments of an odd stack take an even finger count, so each side of
# the ABBA row still has an even count of units
proc rgc::os_fingers {w stack rules} {
    if {$stack % 2} {
        return [even_fingers $w $rules]
    }
    return [any_fingers $w $rules]
}

# ------------------------------------------------------------------------
# Step 1: M_REF

# M_REF with V_DS taken equal to V_GS - V_TH, as the loop is meant to
# hold it. Below the first V_DS of the tables the lookup stays there, which
# only the length search of size_ref reaches.
proc rgc::ref_point {corner device current} {
    set vds 0.12
    for {set step 0} {$step < 40} {incr step} {
        set point [device_at nmos $corner $device [expr {max(0.05, $vds)}] 0.0 $current]
        set next [expr {[dict get $point vgs] - [dict get $point vth]}]
        if {abs($next - $vds) < 1e-6} break
        set vds $next
    }
    dict set point vdsat $next
    return $point
}

# Length and width of a given area whose V_GS - V_TH at tt is TARGET, V
proc rgc::ref_for {design rules area target} {
    set current [expr {1e-6 * ([dict get $design i_ref_ua] + [dict get $design i_os_ua])}]
    lassign [dict get $rules ref_l_um] low high
    set corner tt
    for {set step 0} {$step < 40} {incr step} {
        set l [expr {($low + $high) / 2.0}]
        set w [expr {$area / $l}]
        set device [dict create w $w l $l nf [even_fingers $w $rules] stack 1]
        set vdsat [dict get [ref_point $corner $device $current] vdsat]
        if {$vdsat > $target} {
            set high $l
        } else {
            set low $l
        }
        if {$high - $low < 0.01} break
    }
    set l [expr {($low + $high) / 2.0}]
    set w [expr {$area / $l}]
    return [fet $w $l [even_fingers $w $rules]]
}

# Every V_GS - V_TH target from the low end of the tt window up; the first
# that keeps every corner inside the window with its margin is kept.
proc rgc::size_ref {design rules area} {
    set targets [dict get $design targets]
    lassign [dict get $targets vds_ref_tt_mv] tt_low tt_high
    lassign [dict get $targets vds_ref_window_mv] low high
    set margin [dict get $targets vds_ref_margin_mv]
    set step [dict get $rules vdsat_step_mv]
    set guard [dict get $targets prediction_mv]
    set current [expr {1e-6 * ([dict get $design i_ref_ua] + [dict get $design i_os_ua])}]

    set best {}
    set best_slack -1e9
    for {set target [expr {$tt_low + $guard}]} {$target <= $tt_high - $guard + 1e-9} \
            {set target [expr {$target + $step}]} {
        set device [ref_for $design $rules $area [expr {1e-3 * $target}]]
        set slack 1e9
        foreach corner [dict get $design corners] {
            set vdsat [expr {1e3 * [dict get [ref_point $corner $device $current] vdsat]}]
            set slack [expr {min($slack, $vdsat - $low - $margin, $high - $margin - $vdsat)}]
        }
        if {$slack >= 0} {
            return $device
        }
        if {$slack > $best_slack} {
            set best $device
            set best_slack $slack
        }
    }
    return $best
}

# ------------------------------------------------------------------------
# Steps 2 to 5 for a given M_REF

proc rgc::size_rest {design rules ref} {
    set corners [dict get $design corners]
    set iref  [expr {1e-6 * [dict get $design i_ref_ua]}]
    set iaux  [expr {1e-6 * [dict get $design i_aux_ua]}]
    set ios   [expr {1e-6 * [dict get $design i_os_ua]}]
    set ibias [expr {1e-6 * [dict get $design i_bias_ua]}]
    set vout_min [dict get $design vout_min]
    set sizes [dict create ref $ref]
    set misses {}

    # operating points of M_REF
    foreach corner $corners {
        set point [ref_point $corner $ref [expr {$iref + $ios}]]
        dict set est $corner ref $point
        dict set est $corner in [dict get $point vgs]
        dict set est $corner x  [dict get $point vdsat]
    }

    # M_B by eq. (11) at the length of M_REF
    set wb [expr {[dict get $ref w] * $iaux / $iref}]
    dict set sizes b [fet $wb [dict get $ref l] [even_fingers $wb $rules]]

    # cascodes in weak inversion, widened until the headroom holds. The
    # length and ratio rules hold at the rule's current. At another I_REF
    # the gate area stays and W/L follows I_REF, so the inversion level,
    # which sets V_GS of the cascodes at power-up, and the capacitance of
    # gcr stay as they are.
    set scale [current_scale $design $rules]
    set lcas [expr {[dict get $rules cas_l_um] / $scale}]
    set wcas [expr {[dict get $rules cas_ratio] * [dict get $rules cas_l_um] * $scale}]
    set nf [any_fingers $wcas $rules]
    set finger [expr {$wcas / $nf}]
    for {set round 0} {$round <= $nf} {incr round} {
        set cas [fet [expr {$finger * ($nf + $round)}] $lcas [expr {$nf + $round}]]
        set short {}
        foreach corner $corners {
            set x [dict get $est $corner x]
            set room [expr {max(0.05, $vout_min - $x)}]
            set point [device_at nmos $corner $cas $room $x $iref]
            if {$vout_min - $x < [dict get $point vdss]} {
                lappend short $corner
            }
        }
        if {$short eq {}} break
    }
    dict set sizes cas $cas
    if {$short ne {}} {
        lappend misses [list headroom $short "cascode below its vdss at V_OUT = $vout_min V"]
    }
    foreach corner $corners {
        set x [dict get $est $corner x]
        set vds [expr {max(0.05, [dict get $est $corner in] - $x)}]
        set point [device_at nmos $corner $cas $vds $x $iref]
        dict set est $corner gcr [expr {$x + [dict get $point vgs]}]
        dict set est $corner cas $point
    }

    # pmos bias mirror, its finger area kept at any I_REF
    set lp [expr {[dict get $rules pmos_l_um] / $scale}]
    set fp [expr {[dict get $rules pmos_finger_um] * $scale}]
    set npd [dict get $rules pd_fingers]
    dict set sizes pd [fet [expr {$npd * $fp}] $lp $npd]
    set npa [expr {max(1, int(round($npd * $iaux / $ibias)))}]
    dict set sizes pa [fet [expr {$npa * $fp}] $lp $npa]
    foreach corner $corners {
        set vdd [dict get [corner $corner] vdd]
        set point [diode_at pmos $corner [dict get $sizes pd] 0.0 $ibias]
        dict set est $corner vsg [dict get $point vgs]
        dict set est $corner pb [expr {$vdd - [dict get $point vgs]}]
        set vsd [expr {min(1.2, max(0.05, $vdd - [dict get $est $corner gcr]))}]
        dict set est $corner pa [device_at pmos $corner [dict get $sizes pa] $vsd 0.0 $iaux]
    }

    # M_B and the eq. (8) offset target
    foreach corner $corners {
        set vds [expr {min(1.2, [dict get $est $corner gcr])}]
        set point [device_at nmos $corner [dict get $sizes b] $vds 0.0 $iaux]
        dict set est $corner b $point
        set ref_point [dict get $est $corner ref]
        dict set est $corner vos_target [expr {[dict get $point vth] + 1.0 / [dict get $point gm_id] \
            - 1.0 / [dict get $ref_point gm_id]}]
    }

    # offset budget of V_X - V_Y left for M_OS and I_OS, split to the
    # least total area
    set first tt
    set budget [expr {1e-3 * [dict get $rules sigma_vxy_mv]}]
    set gm_id_b  [dict get $est $first b gm_id]
    set gm_id_pa [dict get $est $first pa gm_id]
    set fixed [expr {[gate_sigma nmos [dict get $sizes b] $gm_id_b] ** 2 \
        + ([current_sigma pmos [dict get $sizes pa] $gm_id_pa] / $gm_id_b) ** 2}]
    set left [expr {$budget ** 2 / 2.0 - $fixed}]
    set gm_id_os 25.0
    set gm_id_ps $gm_id_pa
    variable mismatch
    set a_os [expr {[dict get $mismatch nmos vt] ** 2}]
    set a_ps [expr {(($gm_id_ps * [dict get $mismatch pmos vt]) ** 2 \
        + [dict get $mismatch pmos beta] ** 2) / $gm_id_os ** 2}]
    if {$left <= 0} {
        lappend misses [list sigma_vxy $first "M_B and I_AUX alone exceed the V_X - V_Y budget"]
        set left [expr {$budget ** 2 / 8.0}]
    }
    set both [expr {sqrt($a_os) + sqrt($a_ps)}]
    set area_os [expr {sqrt($a_os) * $both / $left}]
    set area_ps [expr {sqrt($a_ps) * $both / $left}]

    # M_PS: s segments of s fingers for I_OS = I_BIAS / 10 at 10 fingers of M_PD
    set unit [expr {$fp * $lp}]
    set segments [expr {max(1, int(ceil(sqrt($area_ps / $unit) - 1e-9)))}]
    set segments [expr {$segments + $segments % 2}]
    set fingers [expr {max(1, int(round($segments * $npd * $ios / $ibias)))}]
    dict set sizes ps [fet [expr {$fingers * $fp}] $lp $fingers $segments]

    # M_OS
    lassign [size_os $design $rules $sizes $est $area_os] os est os_misses
    dict set sizes os $os
    lappend misses {*}$os_misses

    # M_BIAS: a stack of M_REF's finger
    set finger [dict create w [expr {double([dict get $ref w]) / [dict get $ref nf]}] \
        l [dict get $ref l] nf 1 stack 1]
    set vds [expr {min(1.2, [dict get $est $first pb])}]
    set single [lookup_vgs nmos $first [dict get $finger l] [dict get $finger w] $vds 0.0 \
        [dict get $est $first in]]
    set count [expr {max(1, int(round([dict get $single id_w] * [dict get $finger w] / $ibias)))}]
    dict set sizes bias [dict merge $finger [dict create stack $count]]

    # C_OS covers M_B's input with its Miller share at the self gain of M_B
    set need 0.0
    foreach corner $corners {
        set point [dict get $est $corner b]
        set gain [expr {[dict get $point gm_id] / [dict get $point gds_id]}]
        set input [expr {[dict get $sizes b w] * ([dict get $point cgg_w] \
            + (1 + $gain) * [dict get $point cgd_w])}]
        set need [expr {max($need, $input)}]
        dict set est $corner cin_b $input
    }
    dict set sizes cos [mim_units_within [expr {[dict get $rules cos_factor] * $need}] \
        [dict get $rules cos_unit_um] [dict get $rules cos_units_max]]

    # C_GO against the capacitance of gcr at the sized geometry
    set gcr 0.0
    foreach corner $corners {
        set cap [expr {[dict get $sizes cas w] * [dict get $est $corner cas cgg_w] \
            + [dict get $sizes b w] * [dict get $est $corner b cgd_w] \
            + [dict get $sizes pa w] * [dict get $est $corner pa cgd_w]}]
        set gcr [expr {max($gcr, $cap)}]
        dict set est $corner c_gcr $cap
    }
    dict set sizes cgo [mim_units [expr {[dict get $rules cgo_ratio] \
        * ($gcr + 1e-12 * [dict get $rules cgo_wiring_pf])}] [dict get $rules cgo_unit_um]]

    set sizes [dict merge $sizes [size_powerup $design $rules $sizes]]

    return [list $sizes $est $misses]
}

# Square root of I_REF over the current at which the length rules are
# written: lengths divide by it and widths multiply, so gate areas hold
# and W/L follows I_REF.
proc rgc::current_scale {design rules} {
    set rule [number [dict get $rules scale_ua] "rule scale_ua" 1e-9]
    set current [number [dict get $design i_ref_ua] "i_ref_ua" 1e-9]
    return [expr {sqrt($current / double($rule))}]
}

# Power-up parts from the design's currents, the rules and the sized
# M_PD, M_OS and M_CAS. The clamp carries I_REF, so its length shrinks as
# I_REF grows. M_HSEN is the M_OS stack scaled to a fixed current at
# y = x, and M_HP sources hold_trip_ratio times that current from M_PD,
# so the hold trips at y = x - n U_T ln(hold_trip_ratio). M_HTW has the
# gate area of M_HSEN. M_HS keeps its area and takes W/L from I_AUX, and
# M_HD is M_CAS at the same length with W/L scaled to I_AUX and divided
# by hold_diode_ratio, so its V_GS at I_AUX lies near the regulated gco.
# The inverter and M_HC are fixed. No part grows in area with I_REF.
# Returns role -> size.
proc rgc::size_powerup {design rules parts} {
    variable l_max
    require $design {i_ref_ua i_aux_ua i_os_ua i_bias_ua} "power-up parts: the design"
    require $rules {clamp_w_um clamp_l_ua_um hold_sense_na hold_sense_w_um hold_trip_ratio
        hold_inverter_um hold_release_um hold_cap_um hold_switch_um2 hold_switch_ua
        hold_diode_ratio cgr_um finger_max_um} \
        "power-up parts: the rule set"
    require $parts {pd os cas} "power-up parts: the sizes"
    foreach key {i_ref_ua i_aux_ua i_os_ua i_bias_ua} {
        number [dict get $design $key] "power-up parts: $key" 1e-9
    }
    foreach role {pd os cas} label {M_PD M_OS M_CAS} {
        require [dict get $parts $role] {w l stack} "power-up parts: $label"
        foreach key {w l stack} {
            number [dict get $parts $role $key] "power-up parts: $label $key" 1e-9
        }
    }
    foreach key {hold_sense_na hold_sense_w_um hold_trip_ratio hold_switch_um2
        hold_switch_ua hold_diode_ratio} {
        number [dict get $rules $key] "power-up parts: rule $key" 1e-9
    }
    set pd  [dict get $parts pd]
    set os  [dict get $parts os]
    set cas [dict get $parts cas]
    set sizes {}

    dict set sizes clamp [powerup_fet [dict get $rules clamp_w_um] \
        [expr {double([dict get $rules clamp_l_ua_um]) / [dict get $design i_ref_ua]}]]

    # sense stack and its pull-up
    set sense_ua [expr {1e-3 * [dict get $rules hold_sense_na]}]
    set os_ratio [expr {[dict get $os w] / ([dict get $os l] * [dict get $os stack])}]
    set ratio [expr {$os_ratio * $sense_ua / [dict get $design i_os_ua]}]
    set w [dict get $rules hold_sense_w_um]
    set sense [powerup_fet $w [expr {$w / $ratio}]]
    dict set sizes hsen $sense
    set ratio [expr {[dict get $pd w] / [dict get $pd l] * [dict get $rules hold_trip_ratio] \
        * $sense_ua / [dict get $design i_bias_ua]}]
    dict set sizes hp [powerup_fet [expr {$ratio * [dict get $pd l]}] [dict get $pd l]]

    # twin of the sense gate area on gbo, at the longest length
    set area [expr {[dict get $sense w] * [dict get $sense l] * [dict get $sense stack]}]
    set l [expr {min($l_max, $area / $w)}]
    set w [expr {$area / $l}]
    dict set sizes htw [fet $w $l [any_fingers $w $rules]]

    # inverter with a slow pull-down into M_HC
    lassign [dict get $rules hold_inverter_um] w l
    dict set sizes hip [powerup_fet $w $l]
    lassign [dict get $rules hold_release_um] w l
    dict set sizes hin [powerup_fet $w $l]
    lassign [dict get $rules hold_cap_um] w l
    dict set sizes hc [powerup_fet $w $l]

    # switch of fixed area, and the diode
    set ratio [expr {double([dict get $design i_aux_ua]) / [dict get $rules hold_switch_ua]}]
    set area [dict get $rules hold_switch_um2]
    dict set sizes hs [powerup_fet [expr {sqrt($area * $ratio)}] [expr {sqrt($area / $ratio)}]]
    set ratio [expr {[dict get $cas w] / ([dict get $cas l] * [dict get $cas stack]) \
        * [dict get $design i_aux_ua] / [dict get $design i_ref_ua] / [dict get $rules hold_diode_ratio]}]
    dict set sizes hd [powerup_fet [expr {$ratio * [dict get $cas l]}] [dict get $cas l]]

    lassign [dict get $rules cgr_um] w l fingers
    dict set sizes cgr [fet $w $l $fingers]
    return $sizes
}

# One power-up device of W/L = W / L. A width under powerup_w_min is
# raised and the length with it; a length past the model's longest is a
# series stack of equal segments; a length under the shortest on the
# length grid takes that length and a width raised with it.
proc rgc::powerup_fet {w l} {
    variable l_max
    variable l_min
    variable l_grid
    variable powerup_w_min
    number $w "power-up width" 1e-9
    number $l "power-up length" 1e-9
    if {$w < $powerup_w_min} {
        set l [expr {$l * $powerup_w_min / $w}]
        set w $powerup_w_min
    }
    set shortest [expr {$l_grid * ceil($l_min / $l_grid - 1e-9)}]
    if {$l < $shortest} {
        set w [expr {$w * $shortest / $l}]
        set l $shortest
    }
    set stack [expr {max(1, int(ceil($l / $l_max - 1e-9)))}]
    return [fet $w [expr {$l / $stack}] 1 $stack]
}

proc rgc::mim_unit_f {side} {
    variable mim_area_ff
    variable mim_perimeter_ff
    return [expr {1e-15 * ($mim_area_ff * $side * $side + $mim_perimeter_ff * 4 * $side)}]
}

# MIM units of the given side, or of a larger one up to the generator's
# largest where more than MOST units would be needed, so a larger
# capacitance takes larger units before it takes more of them
proc rgc::mim_units_within {capacitance side most} {
    variable cap_side_max
    count $most "largest count of MIM units"
    set units [mim_units $capacitance $side]
    if {[dict get $units units] <= $most} {
        return $units
    }
    set low $side
    set high $cap_side_max
    if {[dict get [mim_units $capacitance $high] units] > $most} {
        return [mim_units $capacitance [format %g $high]]
    }
    while {$high - $low > 0.5} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [mim_units $capacitance $middle] units] <= $most} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [mim_units $capacitance [expr {int(ceil($high))}]]
}

proc rgc::mim_units {capacitance side} {
    set units [expr {max(1, int(ceil($capacitance / [mim_unit_f $side] - 1e-9)))}]
    return [dict create w $side l $side units $units]
}

# ------------------------------------------------------------------------
# Step 4: M_OS

# V_X of one corner with a given M_OS: V_GS(B) at I_AUX less V_GS(OS) at
# I_OS with its source at V_X, by the secant method
proc rgc::loop_vx {corner sizes est os ios} {
    set vgs_b [dict get $est $corner b vgs]
    set residual {apply {{vgs_b corner os ios x} {
        set point [rgc::diode_at nmos $corner $os [expr {min(0.4, max(0.0, $x))}] $ios]
        return [list [expr {$vgs_b - [dict get $point vgs] - $x}] $point]
    }}}
    set x0 [dict get $est $corner x]
    lassign [{*}$residual $vgs_b $corner $os $ios $x0] f0 point
    set x1 [expr {$x0 + $f0}]
    for {set step 0} {$step < 20} {incr step} {
        lassign [{*}$residual $vgs_b $corner $os $ios $x1] f1 point
        if {abs($f1) < 1e-5 || $f1 == $f0} break
        set x2 [expr {$x1 - $f1 * ($x1 - $x0) / ($f1 - $f0)}]
        set x0 $x1
        set f0 $f1
        set x1 $x2
    }
    return [list $x1 $point]
}

# M_OS of a given length and stack whose V_GS at tt meets
# the offset target, or {} when no width within the finger limits does.
# The first step on ln(W) takes gm/ID as the slope, the later ones the
# secant.
proc rgc::os_width {design rules corner target l stack vsb ios} {
    set low 0.15
    set high [expr {4 * [dict get $rules finger_max_um]}]
    set w 5.0
    set previous {}
    for {set step 0} {$step < 20} {incr step} {
        set device [dict create w $w l $l nf [os_fingers $w $stack $rules] stack $stack]
        lassign [attempt {diode_at nmos $corner $device $vsb $ios}] ok point
        if {!$ok} {
            return {}
        }
        set error [expr {[dict get $point vgs] - $target}]
        if {abs($error) < 1e-4} {
            return [fet $w $l [os_fingers $w $stack $rules] $stack]
        }
        if {$previous eq {}} {
            set next [expr {log($w) + $error * [dict get $point gm_id]}]
        } else {
            lassign $previous last_w last_error
            set next [expr {log($w) - $error * (log($w) - log($last_w)) / ($error - $last_error)}]
        }
        set previous [list $w $error]
        set w [expr {exp($next)}]
        if {$w < $low || $w > $high} {
            return {}
        }
    }
    return {}
}

proc rgc::size_os {design rules sizes est area} {
    set corners [dict get $design corners]
    set first tt
    set ios [expr {1e-6 * [dict get $design i_os_ua]}]
    set targets [dict get $design targets]
    set tracking [expr {1e-3 * [dict get $targets vdsat_tracking_mv]}]
    lassign [dict get $targets vds_ref_window_mv] low high
    set margin [dict get $targets vds_ref_margin_mv]
    set target [dict get $est $first vos_target]
    set vsb [dict get $est $first x]

    set widths {}
    foreach l [dict get $rules os_l_um] {
        foreach stack [dict get $rules os_stack] {
            set os [os_width $design $rules $first $target $l $stack $vsb $ios]
            if {$os ne {}} {
                lappend widths $os
            }
        }
    }
    set large [lmap os $widths {expr {[device_area $os] >= $area ? $os : [continue]}}]
    if {$large ne {}} {
        set widths $large
    }

    # The width trim of the prediction shifts V_X - V_DSAT(REF) at every
    # corner alike, so the spread of that error over the corners is what
    # a candidate leaves behind.
    set candidates {}
    foreach os $widths {
        set errors {}
        set inside 1
        set usable 1
        foreach corner $corners {
            set result [attempt {loop_vx $corner $sizes $est $os $ios}]
            if {![lindex $result 0]} {
                set usable 0
                break
            }
            lassign [lindex $result 1] x point
            lappend errors [expr {$x - [dict get $est $corner ref vdsat]}]
            set mv [expr {1e3 * $x}]
            if {$mv < $low + $margin || $mv > $high - $margin} {
                set inside 0
            }
        }
        if {!$usable} continue
        set spread [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]
        set enough [expr {[device_area $os] >= $area}]
        lappend candidates [list $os $enough [expr {$spread / 2.0 <= $tracking}] $inside $spread]
    }
    set misses {}
    if {$candidates eq {}} {
        fail "no M_OS of lengths [dict get $rules os_l_um] reaches the offset target [format %.1f [expr {1e3 * $target}]] mV at $first"
    }

    set chosen [os_choice $candidates]
    lassign $chosen os enough tracks inside spread
    if {!$enough} {
        lappend misses [list sigma_vxy $first [format "M_OS of %.1f um2 is below the %.1f um2 of the offset budget" [device_area $os] $area]]
    }

    # V_GS(REF) again at the V_DS that the loop holds
    set current [expr {1e-6 * ([dict get $design i_ref_ua] + [dict get $design i_os_ua])}]
    foreach corner $corners {
        lassign [loop_vx $corner $sizes $est $os $ios] x point
        dict set est $corner x $x
        dict set est $corner os $point
        dict set est $corner gbr [expr {$x + [dict get $point vgs]}]
        set ref [device_at nmos $corner [dict get $sizes ref] [expr {max(0.05, $x)}] 0.0 $current]
        dict set est $corner in [dict get $ref vgs]
    }
    return [list $os $est $misses]
}

# Candidate of the least spread of V_X - V_DSAT(REF) over the corners
# among those with enough area, a spread that the trim can bring within
# the tracking target, and V_DS(REF) inside the window. The window is
# given up first, then the tracking, then the area. Each candidate is
# {device enough tracks inside spread}.
proc rgc::os_choice {candidates} {
    foreach need {{1 1 1} {1 1 0} {1 0 0} {0 0 0}} {
        set best {}
        foreach candidate $candidates {
            lassign $candidate os enough tracks inside spread
            if {$enough < [lindex $need 0] || $tracks < [lindex $need 1] || $inside < [lindex $need 2]} continue
            if {$best eq {} || $spread < [lindex $best 1]} {
                set best [list $candidate $spread]
            }
        }
        if {$best ne {}} {
            return [lindex $best 0]
        }
    }
    fail "no M_OS candidate to choose from"
}

# ------------------------------------------------------------------------
# Whole design

# M_REF area from the mismatch target. The pair, current-factor, width and
# M_B terms scale as one over the root of the area and the rest hold, so
# one trial at the low end of the rule's range gives the area, which a
# second pass sizes.
proc rgc::size_design {design rules} {
    lassign [dict get $rules ref_area_um2] low high
    set target [dict get $design targets sigma_pct]
    set first tt

    set ref [size_ref $design $rules $low]
    lassign [size_rest $design $rules $ref] sizes est misses
    set sigma [sigma_from_tables $design $sizes $est $first]
    dict with sigma sigma_terms {}
    set scaling [expr {$pair ** 2 + $beta ** 2 + $width ** 2 + $offset ** 2}]
    set fixed [expr {$iaux ** 2 + $ios ** 2}]
    if {[dict get $sigma sigma_pct] <= $target} {
        return [list $sizes $est $misses]
    }
    if {$target ** 2 <= $fixed} {
        set area $high
    } else {
        set area [expr {min($high, $low * $scaling / ($target ** 2 - $fixed))}]
    }
    set ref [size_ref $design $rules $area]
    return [size_rest $design $rules $ref]
}

proc rgc::sigma_from_tables {design sizes est corner} {
    set point [dict create \
        gm_id_ref  [dict get $est $corner ref gm_id] \
        gds_id_ref [dict get $est $corner ref gds_id] \
        gm_id_b    [dict get $est $corner b gm_id] \
        gm_id_os   [dict get $est $corner os gm_id] \
        gm_id_pa   [dict get $est $corner pa gm_id] \
        gm_id_ps   [dict get $est $corner pa gm_id] \
        iref       [expr {1e-6 * [dict get $design i_ref_ua]}] \
        ios        [expr {1e-6 * [dict get $design i_os_ua]}]]
    return [sigma_terms $sizes $point]
}
