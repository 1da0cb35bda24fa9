# ------------------------------------------------------------------------
# predict.tcl
# Operating point, output resistance and supply of the mirror
# ------------------------------------------------------------------------

namespace eval rgc {
    # node voltages solved for, reference half then output half
    variable nodes {in x gcr gbr pb y gco gbo}

    # the predictions are made where the op testbench measures
    variable predict_vout 0.6

    variable newton_limit      200
    variable newton_step_max   0.05
    variable newton_tolerance  1e-9
}

# ------------------------------------------------------------------------
# Device currents

# Currents of every device at the node voltages V (a dict). CURRENT is a
# command prefix taking role, V_GS, V_DS and V_SB, with pmos values as
# magnitudes. Diodes are called with V_DS equal to V_GS.
proc rgc::branch_currents {current bias v} {
    set vdd  [dict get $bias vdd]
    set vout [dict get $bias vout]
    dict with v {}
    set vsg [expr {$vdd - $pb}]
    return [dict create \
        ref  [{*}$current ref  $in $x 0.0] \
        out  [{*}$current ref  $in $y 0.0] \
        casr [{*}$current cas  [expr {$gcr - $x}] [expr {$in - $x}] $x] \
        caso [{*}$current cas  [expr {$gco - $y}] [expr {$vout - $y}] $y] \
        br   [{*}$current b    $gbr $gcr 0.0] \
        bo   [{*}$current b    $gbo $gco 0.0] \
        osr  [{*}$current os   [expr {$gbr - $x}] [expr {$gbr - $x}] $x] \
        oso  [{*}$current os   [expr {$gbo - $y}] [expr {$gbo - $y}] $y] \
        bias [{*}$current bias $in $pb 0.0] \
        pd   [{*}$current pd   $vsg $vsg 0.0] \
        par  [{*}$current pa   $vsg [expr {$vdd - $gcr}] 0.0] \
        pao  [{*}$current pa   $vsg [expr {$vdd - $gco}] 0.0] \
        psr  [{*}$current ps   $vsg [expr {$vdd - $gbr}] 0.0] \
        pso  [{*}$current ps   $vsg [expr {$vdd - $gbo}] 0.0]]
}

# Kirchhoff's current law at every solved node, each scaled by the
# current that flows there
proc rgc::residuals {current bias v} {
    set i [branch_currents $current $bias $v]
    set iref  [dict get $bias iref]
    set iaux  [dict get $bias iaux]
    set ios   [dict get $bias ios]
    set ibias [dict get $bias ibias]
    dict with i {}
    return [list \
        [expr {($iref - $casr) / $iref}] \
        [expr {($casr + $osr - $ref) / $iref}] \
        [expr {($par - $br) / $iaux}] \
        [expr {($psr - $osr) / $ios}] \
        [expr {($pd - $bias) / $ibias}] \
        [expr {($caso + $oso - $out) / $iref}] \
        [expr {($pao - $bo) / $iaux}] \
        [expr {($pso - $oso) / $ios}]]
}

# ------------------------------------------------------------------------
# Newton solve

proc rgc::fail_with {code message} {
    return -code error -errorcode [list RGC $code] $message
}

# Residuals, or {} where a bias lies outside the device data. Any other
# error is passed on.
proc rgc::residuals_inside {current bias v} {
    if {[catch {residuals $current $bias $v} result options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {RGC WINDOW}} {
            return {}
        }
        return -options $options $result
    }
    return $result
}

proc rgc::solve_linear {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            fail_with SOLVE "operating point: singular Jacobian"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set head [lindex $matrix $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set line [lindex $matrix $row]
            set factor [expr {double([lindex $line $column]) / [lindex $head $column]}]
            if {$factor == 0} continue
            set new {}
            foreach a $line b $head {
                lappend new [expr {$a - $factor * $b}]
            }
            lset matrix $row $new
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set line [lindex $matrix $row]
        set sum [lindex $line $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $line $column] * [lindex $result $column]}]
        }
        lset result $row [expr {double($sum) / [lindex $line $row]}]
    }
    return $result
}

# Damped Newton iteration from GUESS. A step that leaves the range of the
# device data is halved until it stays inside.
proc rgc::solve_op {current bias guess} {
    variable nodes
    variable newton_limit
    variable newton_step_max
    variable newton_tolerance

    set v $guess
    set f [residuals_inside $current $bias $v]
    if {$f eq {}} {
        catch {residuals $current $bias $v} reason
        fail_with WINDOW "operating point: the first guess lies outside the device data ($reason)"
    }
    for {set iteration 1} {$iteration <= $newton_limit} {incr iteration} {
        set norm 0.0
        foreach value $f {
            set norm [expr {max($norm, abs($value))}]
        }

        # Jacobian by forward differences
        set columns {}
        foreach node $nodes {
            set delta 1e-6
            set shifted $v
            dict set shifted $node [expr {[dict get $v $node] + $delta}]
            set moved [residuals_inside $current $bias $shifted]
            if {$moved eq {}} {
                set delta -1e-6
                dict set shifted $node [expr {[dict get $v $node] + $delta}]
                set moved [residuals $current $bias $shifted]
            }
            set column {}
            foreach a $moved b $f {
                lappend column [expr {($a - $b) / $delta}]
            }
            lappend columns $column
        }
        set matrix {}
        for {set row 0} {$row < [llength $nodes]} {incr row} {
            set line {}
            foreach column $columns {
                lappend line [lindex $column $row]
            }
            lappend matrix $line
        }
        set step [solve_linear $matrix [lmap value $f {expr {-$value}}]]

        set largest 0.0
        foreach value $step {
            set largest [expr {max($largest, abs($value))}]
        }
        set scale [expr {$largest > $newton_step_max ? $newton_step_max / $largest : 1.0}]

        # backtrack until the step stays in range and does not grow the error
        while 1 {
            set trial $v
            foreach node $nodes value $step {
                dict set trial $node [expr {[dict get $v $node] + $scale * $value}]
            }
            set next [residuals_inside $current $bias $trial]
            if {$next ne {}} {
                set next_norm 0.0
                foreach value $next {
                    set next_norm [expr {max($next_norm, abs($value))}]
                }
                if {$next_norm <= $norm || $scale < 1e-3} break
            }
            set scale [expr {$scale / 2.0}]
            if {$scale < 1e-6} {
                fail_with WINDOW "operating point: no step stays inside the device data after $iteration iterations"
            }
        }
        set v $trial
        set f $next
        if {$next_norm < $newton_tolerance && $largest * $scale < 1e-7} {
            return $v
        }
    }
    fail_with SOLVE "operating point: Newton iteration did not converge in $newton_limit steps"
}

# ------------------------------------------------------------------------
# Output resistance

# Small-signal output resistance at the solved point from the device
# conductances. The output half is linearised around V; IN and pb hold,
# because I_REF comes from an ideal source. Returns ohms.
proc rgc::output_resistance {conductance v} {
    dict with conductance {}
    # unknowns y, gco, gbo with V_OUT stepped by 1 V
    # node y:   cascode and offset diode in, M_OUT out
    # node gco: M_PAO in, M_BO out
    # node gbo: M_PSO in, offset diode out
    set matrix [list \
        [list [expr {-$gm_cas - $gmb_cas - $gds_cas - $g_os - $s_os - $gds_out}] $gm_cas $g_os] \
        [list 0.0 [expr {-$gds_pa - $gds_b}] [expr {-$gm_b}]] \
        [list [expr {$g_os + $s_os}] 0.0 [expr {-$gds_ps - $g_os}]]]
    set vector [list [expr {-$gds_cas}] 0.0 0.0]
    lassign [solve_linear $matrix $vector] y gco gbo
    set current [expr {$gm_cas * ($gco - $y) - $gmb_cas * $y + $gds_cas * (1.0 - $y)}]
    if {$current <= 0} {
        fail "output resistance: the output conductance is not positive ($current S)"
    }
    return [expr {1.0 / $current}]
}

# ------------------------------------------------------------------------
# Prediction from the exact-geometry sweeps

# Windows of every sweep around the table estimate of one corner, wide
# enough for the error of the tables
proc rgc::predict_windows {est vdd vout {scale 1}} {
    dict with est {}
    set vsg [expr {$vdd - $pb}]
    set span [expr {0.1 * $scale}]
    return [dict create \
        ref  [dict create vgs [list [expr {$in - $span}] [expr {$in + $span}]] \
                          vds [list [expr {$x - $span}] [expr {$x + $span}]] vsb {0 0}] \
        cas  [dict create vgs [list [expr {$gcr - $x - 0.12 * $scale}] [expr {$gcr - $x + 0.12 * $scale}]] \
                          vds [list [expr {min($in, $vout) - $x - 0.15 * $scale}] [expr {max($in, $vout) - $x + 0.15 * $scale}]] \
                          vsb [list [expr {$x - 0.08 * $scale}] [expr {$x + 0.08 * $scale}]]] \
        b    [dict create vgs [list [expr {$gbr - $span}] [expr {$gbr + $span}]] \
                          vds [list [expr {$gcr - 0.25 * $scale}] [expr {$gcr + 0.25 * $scale}]] vsb {0 0}] \
        os   [dict create vgs [list [expr {$gbr - $x - $span}] [expr {$gbr - $x + $span}]] \
                          vds {0 0} vsb [list [expr {$x - 0.08 * $scale}] [expr {$x + 0.08 * $scale}]]] \
        bias [dict create vgs [list [expr {$in - $span}] [expr {$in + $span}]] \
                          vds [list [expr {$pb - 0.15 * $scale}] [expr {$pb + 0.15 * $scale}]] vsb {0 0}] \
        pd   [dict create vgs [list [expr {$vsg - 0.12 * $scale}] [expr {$vsg + 0.12 * $scale}]] vds {0 0} vsb {0 0}] \
        pa   [dict create vgs [list [expr {$vsg - 0.12 * $scale}] [expr {$vsg + 0.12 * $scale}]] \
                          vds [list [expr {$vdd - $gcr - 0.25 * $scale}] [expr {$vdd - $gcr + 0.25 * $scale}]] vsb {0 0}] \
        ps   [dict create vgs [list [expr {$vsg - 0.12 * $scale}] [expr {$vsg + 0.12 * $scale}]] \
                          vds [list [expr {$vdd - $gbr - 0.25 * $scale}] [expr {$vdd - $gbr + 0.25 * $scale}]] vsb {0 0}]]
}

proc rgc::sweep_current {grids role vgs vds vsb} {
    return [sweep_id [dict get $grids $role] $vgs $vds $vsb]
}

# Slope of a swept current along one of vgs, vds or vsb, by a central
# difference over one grid step
proc rgc::sweep_slope {grid along vgs vds vsb} {
    set step [expr {$along eq {vds} && [dict get $grid vds] ne {}
        ? [lindex [dict get $grid vds] 1] : [lindex [dict get $grid vgs] 1]}]
    if {$along eq {vsb}} {
        set step [lindex [dict get $grid vsb] 1]
    }
    set half [expr {$step / 2.0}]
    set diode [expr {[dict get $grid vds] eq {}}]
    foreach sign {-1 1} {
        set a $vgs
        set d $vds
        set b $vsb
        switch -- $along {
            vgs { set a [expr {$vgs + $sign * $half}]; if {$diode} { set d $a } }
            vds { set d [expr {$vds + $sign * $half}] }
            vsb { set b [expr {$vsb + $sign * $half}] }
        }
        lappend currents [sweep_id $grid $a $d $b]
    }
    return [expr {([lindex $currents 1] - [lindex $currents 0]) / $step}]
}

# Figures of one corner at the solved node voltages
proc rgc::predict_corner {design sizes grids bias v} {
    set i [branch_currents [list rgc::sweep_current $grids] $bias $v]
    set vdd  [dict get $bias vdd]
    set vout [dict get $bias vout]
    dict with v {}

    set ref [sweep_eval [dict get $grids ref] $in $x 0.0]
    set out [sweep_eval [dict get $grids ref] $in $y 0.0]
    set cas [sweep_eval [dict get $grids cas] [expr {$gco - $y}] [expr {$vout - $y}] $y]
    set b   [sweep_eval [dict get $grids b] $gbo $gco 0.0]
    set br  [sweep_eval [dict get $grids b] $gbr $gcr 0.0]
    set pa  [sweep_eval [dict get $grids pa] [expr {$vdd - $pb}] [expr {$vdd - $gco}] 0.0]

    set os_grid [dict get $grids os]
    set vgs_os [expr {$gbo - $y}]
    set g_os [sweep_slope $os_grid vgs $vgs_os $vgs_os $y]
    set s_os [expr {-[sweep_slope $os_grid vsb $vgs_os $vgs_os $y]}]
    set ps_grid [dict get $grids ps]
    set vsg [expr {$vdd - $pb}]
    set gds_ps [sweep_slope $ps_grid vds $vsg [expr {$vdd - $gbo}] 0.0]
    set gm_ps  [sweep_slope $ps_grid vgs $vsg [expr {$vdd - $gbo}] 0.0]

    set conductance [dict create \
        gm_cas [dict get $cas gm] gmb_cas [dict get $cas gmb] gds_cas [dict get $cas gds] \
        g_os $g_os s_os $s_os gds_out [dict get $out gds] \
        gm_b [dict get $b gm] gds_b [dict get $b gds] \
        gds_pa [dict get $pa gds] gds_ps $gds_ps]
    set rout [output_resistance $conductance $v]

    set iref [dict get $bias iref]
    set idd [expr {$iref + [dict get $i pd] + [dict get $i par] + [dict get $i pao] \
        + [dict get $i psr] + [dict get $i pso]}]
    set id_ref [dict get $i ref]
    set vth [dict get $ref vth]

    set point [dict create \
        gm_id_ref  [expr {[dict get $ref gm] / $id_ref}] \
        gds_id_ref [expr {[dict get $ref gds] / $id_ref}] \
        gm_id_b    [expr {[dict get $br gm] / [dict get $i br]}] \
        gm_id_os   [expr {$g_os / [dict get $i osr]}] \
        gm_id_pa   [expr {[dict get $pa gm] / [dict get $i pao]}] \
        gm_id_ps   [expr {$gm_ps / [dict get $i pso]}] \
        iref       $iref \
        ios        [dict get $i osr]]
    set sigma [sigma_terms $sizes $point]

    return [dict create \
        vos_mv         [expr {1e3 * ($gbr - $x)}] \
        vds_ref_mv     [expr {1e3 * $x}] \
        vdsat_ref_mv   [expr {1e3 * ($in - $vth)}] \
        vov_ref_mv     [expr {1e3 * $id_ref / [dict get $ref gm]}] \
        vos_eq8_mv     [expr {1e3 * ([dict get $br vth] + [dict get $i br] / [dict get $br gm] \
                           - $id_ref / [dict get $ref gm])}] \
        vth_ref_mv     [expr {1e3 * $vth}] \
        vth_b_mv       [expr {1e3 * [dict get $br vth]}] \
        vdss_ref_mv    [expr {1e3 * [dict get $ref vdss]}] \
        vin_mv         [expr {1e3 * $in}] \
        vy_mv          [expr {1e3 * $y}] \
        gm_id_ref      [dict get $point gm_id_ref] \
        gds_id_ref     [dict get $point gds_id_ref] \
        iaux_ua        [expr {1e6 * [dict get $i par]}] \
        ios_ua         [expr {1e6 * [dict get $i psr]}] \
        ibias_ua       [expr {1e6 * [dict get $i pd]}] \
        idd_ua         [expr {1e6 * $idd}] \
        iout_ratio_pct [expr {100.0 * [dict get $i caso] / $iref}] \
        rout_mohm      [expr {1e-6 * $rout}] \
        sigma_pct      [dict get $sigma sigma_pct] \
        sigma_vxy_mv   [dict get $sigma sigma_vxy_mv] \
        sigma_terms    [dict get $sigma sigma_terms]]
}

proc rgc::design_bias {design corner} {
    variable predict_vout
    return [dict create \
        vdd   [dict get [corner $corner] vdd] \
        vout  $predict_vout \
        iref  [expr {1e-6 * [dict get $design i_ref_ua]}] \
        iaux  [expr {1e-6 * [dict get $design i_aux_ua]}] \
        ios   [expr {1e-6 * [dict get $design i_os_ua]}] \
        ibias [expr {1e-6 * [dict get $design i_bias_ua]}]]
}

# Solve of one corner with chosen variants of M_BIAS and M_OS
proc rgc::solve_corner {design grids corner bias_index os_index guess} {
    dict set grids bias [sweep_variant [dict get $grids bias] $bias_index]
    dict set grids os   [sweep_variant [dict get $grids os] $os_index]
    set bias [design_bias $design $corner]
    if {[catch {solve_op [list rgc::sweep_current $grids] $bias $guess} v options]} {
        dict set options -errorinfo "prediction at $corner: $v"
        return -options $options "prediction at $corner: $v"
    }
    return [list $v $grids $bias]
}

# Runs SCRIPT in the caller. A tool error gives {0 message}, a result gives
# {1 result}, and any other error goes on.
proc rgc::attempt {script} {
    if {[catch {uplevel 1 $script} result options]} {
        if {[lindex [dict get $options -errorcode] 0] ne {RGC}} {
            return -options $options $result
        }
        return [list 0 $result [dict get $options -errorcode]]
    }
    return [list 1 $result {}]
}

# V_GS of a swept diode at a current and V_SB, by bisection on its grid
proc rgc::diode_vgs {grid current vsb} {
    lassign [dict get $grid vgs] first step count
    set low $first
    set high [expr {$first + ($count - 1) * $step}]
    if {[sweep_id $grid $low $low $vsb] > $current || [sweep_id $grid $high $high $vsb] < $current} {
        fail_with WINDOW "current [format %.3g $current] A lies outside the sweep of [dict get $grid role]"
    }
    for {set round 0} {$round < 32} {incr round} {
        set middle [expr {($low + $high) / 2.0}]
        if {[sweep_id $grid $middle $middle $vsb] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Index of the least value, the first of equal ones
proc rgc::least_index {values} {
    if {$values eq {}} {
        fail "no value to choose from"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] < [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# Indices of the finite distances, nearest first and equal ones in order
proc rgc::nearest_order {distances} {
    set pairs {}
    set index 0
    foreach distance $distances {
        if {$distance ne {Inf}} {
            lappend pairs [list $index $distance]
        }
        incr index
    }
    return [lmap pair [lsort -real -index 1 $pairs] {lindex $pair 0}]
}

# Neighbours of M_BIAS (other stack counts) and of M_OS (widths in steps
# of a few percent, with the sized fingers unless a finger would pass the
# model's limit) that are swept beside the sized devices. Returns the
# variants and the trim step of every M_OS device, the sized one first.
proc rgc::predict_variants {sizes rules} {
    set bias [dict get $sizes bias]
    set count [dict get $bias stack]
    set reach [dict get $rules bias_variants]
    set finger [expr {double([dict get $bias w]) / [dict get $bias nf]}]
    set list {}
    foreach nf {1 2} {
        set centre [expr {$nf * $count}]
        for {set other [expr {$centre - $reach}]} {$other <= $centre + $reach} {incr other} {
            if {$other >= 1 && ($other != $count || $nf != [dict get $bias nf])} {
                lappend list [dict replace $bias w [format %.4g [expr {$nf * $finger}]] \
                    nf $nf stack $other]
            }
        }
    }
    dict set variants bias $list

    set os [dict get $sizes os]
    set step [dict get $rules os_trim_step]
    set reach [dict get $rules os_trim_steps]
    set list {}
    set steps 0
    for {set index -$reach} {$index <= $reach} {incr index} {
        if {$index == 0} continue
        set w [expr {[dict get $os w] * (1.0 + $step) ** $index}]
        set fingers [expr {max([dict get $os nf], [os_fingers $w [dict get $os stack] $rules])}]
        lappend list [fet $w [dict get $os l] $fingers [dict get $os stack]]
        lappend steps $index
    }
    dict set variants os $list
    return [list $variants $steps $reach]
}

# The M_OS width among its variants. TRACKS holds, for each variant, a dict
# corner -> {V_X V_DSAT} in mV, or {} where the variant could not be
# evaluated. Only widths that keep V_DS(REF) inside the window with its
# margin at every corner, and inside the tt window at tt, are taken, and
# among them the least worst abs(V_X - V_DSAT). Returns the index and the
# misses.
proc rgc::trim_choice {design tracks steps reach} {
    set targets [dict get $design targets]
    lassign [dict get $targets vds_ref_tt_mv] tt_low tt_high
    lassign [dict get $targets vds_ref_window_mv] low high
    set margin [dict get $targets vds_ref_margin_mv]

    set worsts {}
    set inside {}
    foreach track $tracks {
        if {$track eq {}} {
            lappend worsts Inf
            lappend inside 0
            continue
        }
        set worst 0.0
        set keeps 1
        dict for {corner point} $track {
            lassign $point x vdsat
            set worst [expr {max($worst, abs($x - $vdsat))}]
            if {$x < $low + $margin || $x > $high - $margin} {
                set keeps 0
            }
            if {$corner eq {tt} && ($x < $tt_low || $x > $tt_high)} {
                set keeps 0
            }
        }
        lappend worsts $worst
        lappend inside $keeps
    }
    if {[llength [lsearch -all -exact $worsts Inf]] == [llength $worsts]} {
        fail_with WINDOW "no width of M_OS could be evaluated at every corner"
    }

    set misses {}
    set eligible [lmap worst $worsts keeps $inside {expr {$keeps ? $worst : "Inf"}}]
    if {[llength [lsearch -all -exact $eligible Inf]] == [llength $eligible]} {
        set eligible $worsts
        lappend misses [list os_trim tt "no width of M_OS keeps V_DS(REF) inside its windows"]
    }
    set best [least_index [lmap value $eligible {expr {$value eq {Inf} ? 1e300 : $value}}]]
    set step [expr {$best == 0 ? 0 : [lindex $steps [expr {$best - 1}]]}]
    if {abs($step) == $reach} {
        lappend misses [list os_trim tt "the M_OS width ends at the edge of its trim range ($step steps)"]
    }
    return [list $best $misses]
}

# Order in which the M_BIAS variants are tried: those whose I_BIAS at tt
# lies within TOLERANCE (a fraction) of TARGET, fewest fingers first and
# then nearest, and after them the rest, nearest first. CURRENTS holds the
# current of each variant or Inf where it was not solved, FINGERS their
# finger counts.
proc rgc::bias_order {currents fingers target tolerance} {
    if {[llength $currents] != [llength $fingers]} {
        fail "M_BIAS: [llength $currents] currents against [llength $fingers] finger counts"
    }
    set within {}
    set distances {}
    set index 0
    foreach current $currents nf $fingers {
        if {$current eq {Inf}} {
            lappend distances Inf
        } else {
            number $current "M_BIAS current of variant $index"
            set distance [expr {abs($current - $target)}]
            lappend distances $distance
            if {$distance <= $tolerance * $target} {
                lappend within [list $index $nf $distance]
            }
        }
        incr index
    }
    set first [lmap entry [lsort -integer -index 1 [lsort -real -index 2 $within]] {lindex $entry 0}]
    set rest [lmap index [nearest_order $distances] {
        if {$index in $first} continue
        set index
    }]
    return [concat $first $rest]
}

# M_BIAS: the variant that bias_order puts first, provided I_DD stays
# within the sizing limit at every corner. Returns the index, the solved
# corners and the dropped variants.
proc rgc::choose_bias {design grids guesses os_index rules} {
    set corners [dict get $design corners]
    set target [expr {1e-6 * [dict get $design i_bias_ua]}]
    set limit [expr {1e-6 * [dict get $design targets idd_ua]}]
    set count [llength [dict get $grids tt bias devices]]
    set dropped {}

    set currents {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [attempt {solve_corner $design [dict get $grids tt] tt $index $os_index \
            [dict get $guesses tt]}] ok result
        if {!$ok} {
            lappend dropped [list bias $index tt $result]
            lappend currents Inf
            continue
        }
        lassign $result v corner_grids bias
        lappend currents [dict get [branch_currents [list rgc::sweep_current $corner_grids] $bias $v] pd]
    }
    set fingers [lmap device [dict get $grids tt bias devices] {dict get $device nf}]

    set fallback {}
    foreach index [bias_order $currents $fingers $target [dict get $rules bias_tolerance]] {
        set within 1
        set points {}
        foreach corner $corners {
            lassign [attempt {solve_corner $design [dict get $grids $corner] $corner $index \
                $os_index [dict get $guesses $corner]}] ok result
            if {!$ok} {
                lappend dropped [list bias $index $corner $result]
                set points {}
                break
            }
            lassign $result v corner_grids bias
            set i [branch_currents [list rgc::sweep_current $corner_grids] $bias $v]
            set idd [expr {[dict get $bias iref] + [dict get $i pd] + [dict get $i par] \
                + [dict get $i pao] + [dict get $i psr] + [dict get $i pso]}]
            if {$idd > $limit} {
                set within 0
            }
            dict set points $corner $result
        }
        if {$points eq {}} continue
        if {$within} {
            return [list $index $points $dropped]
        }
        if {$fallback eq {}} {
            set fallback [list $index $points $dropped]
        }
    }
    if {$fallback ne {}} {
        return $fallback
    }
    lassign [lindex $dropped 0] role index corner reason
    fail_with WINDOW "no stack of M_BIAS solves at every corner (first failure: $reason)"
}

# V_X and V_DSAT(REF) of every M_OS variant at every corner, moving each
# solved V_X by the change of V_OS at the same I_OS
proc rgc::trim_tracks {design grids solved base} {
    set count [llength [dict get $grids tt os devices]]
    set tracks {}
    set dropped {}
    for {set index 0} {$index < $count} {incr index} {
        set track {}
        foreach corner [dict get $design corners] {
            lassign [dict get $solved $corner] v corner_grids bias
            set i [branch_currents [list rgc::sweep_current $corner_grids] $bias $v]
            set grid [dict get $grids $corner os]
            set x [dict get $v x]
            lassign [attempt {expr {[diode_vgs [sweep_variant $grid $index] [dict get $i osr] $x] \
                - [diode_vgs [sweep_variant $grid $base] [dict get $i osr] $x]}}] ok shift
            if {!$ok} {
                lappend dropped [list os $index $corner $shift]
                set track {}
                break
            }
            set vth [dict get [sweep_eval [dict get $corner_grids ref] [dict get $v in] $x 0.0 vth] vth]
            dict set track $corner [list [expr {1e3 * ($x - $shift)}] \
                [expr {1e3 * ([dict get $v in] - $vth)}]]
        }
        lappend tracks $track
    }
    return [list $tracks $dropped]
}

# Sweeps at every corner, the choice of M_BIAS and M_OS among their
# variants, and the solve of each corner. Windows that are too narrow for
# the solution are widened twice and four times. Returns the sizes as
# chosen, corner -> figures, the misses of the choices and the variants
# that were dropped.
proc rgc::predict_all {design sizes est dir rules} {
    set failures {}
    foreach scale {1 2 4} {
        if {![catch {predict_try $design $sizes $est $dir $rules $scale} result options]} {
            return $result
        }
        if {[lrange [dict get $options -errorcode] 0 1] ne {RGC WINDOW}} {
            return -options $options $result
        }
        lappend failures "windows x$scale: $result"
    }
    fail "prediction failed with every window: [join $failures {; }]"
}

proc rgc::predict_try {design sizes est dir rules scale} {
    variable predict_vout
    set corners [dict get $design corners]
    set windows {}
    set guesses {}
    foreach corner $corners {
        set bias [design_bias $design $corner]

        # M_REF carries I_REF, so V_X stays above zero even where a
        # faulty M_OS drives the table estimate below it
        set point [dict create in [dict get $est $corner in] \
            x [expr {max(0.02, [dict get $est $corner x])}] \
            gcr [dict get $est $corner gcr] gbr [dict get $est $corner gbr] \
            pb [dict get $est $corner pb]]
        dict set windows $corner [predict_windows $point [dict get $bias vdd] $predict_vout $scale]
        dict set guesses $corner [dict merge $point [dict create \
            y [dict get $point x] gco [dict get $point gcr] gbo [dict get $point gbr]]]
    }
    lassign [predict_variants $sizes $rules] variants steps reach
    set grids [sweep_all $sizes $corners $windows $dir $variants]

    # M_BIAS on the sized M_OS, the trim, then both again on the trimmed one
    set os_index 0
    foreach pass {1 2} {
        lassign [choose_bias $design $grids $guesses $os_index $rules] bias_index solved dropped
        lassign [trim_tracks $design $grids $solved $os_index] tracks trim_dropped
        lassign [trim_choice $design $tracks $steps $reach] os_index misses
    }
    lappend dropped {*}$trim_dropped

    dict set sizes bias [lindex [dict get $grids tt bias devices] $bias_index]
    dict set sizes os [lindex [dict get $grids tt os devices] $os_index]
    set result {}
    foreach corner $corners {
        lassign [dict get $solved $corner] start
        lassign [solve_corner $design [dict get $grids $corner] $corner $bias_index $os_index $start] \
            v corner_grids bias
        dict set result $corner [predict_corner $design $sizes $corner_grids $bias $v]
    }
    return [list $sizes $result $misses $dropped]
}
