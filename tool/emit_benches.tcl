# ------------------------------------------------------------------------
# emit_benches.tcl
# ngspice testbenches of the mirror
# ------------------------------------------------------------------------

namespace eval rgc {
    variable benches {op dc ac tran startup powerup lateload vddstep floor starve}

    # bench conditions
    variable bench_vout       0.6
    variable bench_vstep      0.01
    variable floor_vstep      0.005
    variable top_offset       0.05
    variable edge_ns          1
    variable step_us          1
    variable step_window_us   5
    variable down_window_us   10
    variable tran_limit_ns    5
    variable ramp_us          1
    variable startup_stop_us  20
    variable turnon_step_us   10
    variable turnon_window_us 10
    variable early_wait_us    0.2
    variable startup_limit_ns 10
    variable turnon_limit_ns  5

    # pmos mirror that feeds IN in the startup bench
    variable feed_l           2
    variable feed_ua_per_um   1.0

    # power-up and supply events
    variable rail_high        1.32
    variable rail_low         1.08
    variable late_vdd_us      5
    variable fast_ramp_ns     10
    variable load_at_us       20
    variable load_ramp_us     1
    variable load_l           1
    variable event_window_us  20
    variable supply_step_us   20
    variable supply_hold_us   5
    variable supply_edge_ns   10
    variable event_limit_ns   5

    # starved load
    variable starve_step_ns   20
    variable starve_stop_us   200
    variable starve_window_us 100
}

proc rgc::emit_benches {design sizes dir} {
    variable benches
    set files {}
    foreach bench $benches {
        set file benches/$bench.sp
        write_file [file join $dir $file] [bench_$bench $design]
        lappend files $file
    }
    return $files
}

# ------------------------------------------------------------------------
# Common parts

# Netlist and control-section forms of values in micro units
proc rgc::micro {value} {
    return [format %g $value]u
}

proc rgc::micro_value {value} {
    return [format %g $value]e-6
}

proc rgc::bench_head {design bench title} {
    set text "[dict get $design name] $title\n"
    foreach line [banner_lines $design benches/[dict get $design name]/$bench.sp] {
        append text "* $line\n"
    }
    return $text
}

# Text with @KEY@ fields filled in
proc rgc::fill {template fields} {
    set map {}
    dict for {key value} $fields {
        lappend map @$key@ $value
    }
    return [string map $map $template]
}

# Control lines of a peak of I_OUT above I_REF in percent, never below 0
proc rgc::overshoot_lines {name peak iref} {
    return "let $name = 100 * ($peak - $iref) / $iref\nif $name lt 0\n  let $name = 0\nend"
}

# Control-section form of the end time of a transient run, half a step
# limit before its stop time
proc rgc::end_value {stop_us limit_ns} {
    return [micro_value [expr {$stop_us - $limit_ns * 1e-3 / 2}]]
}

# Control-section form of one sweep step less 1 uV: a full sweep ends
# less than that under the supply
proc rgc::sweep_slack {step} {
    return [format %g [expr {$step - 1e-6}]]
}

# Control lines that unset the vectors NAMES when the run stopped before
# END. ngspice carries on after a transient that aborts, and its last
# sample would otherwise read as a figure.
proc rgc::short_run_lines {end names} {
    return "if time\[length(time) - 1\] lt $end\n  unlet $names\nend"
}

proc rgc::bench_fields {design} {
    variable bench_vout
    set i_ref [dict get $design i_ref_ua]
    return [dict create \
        CELL     [dict get $design name] \
        IREF     [micro $i_ref] \
        IREF_V   [micro_value $i_ref] \
        IHALF    [micro [expr {$i_ref / 2.0}]] \
        ISTEP_V  [micro_value [expr {$i_ref / 2.0}]] \
        VOUT     $bench_vout]
}

# ------------------------------------------------------------------------
# Operating point

proc rgc::bench_op {design} {
    set text [bench_head $design op "operating point testbench"]
    append text [fill {
vdd   vdd 0   {vdd}
iref  vdd in  @IREF@
vout  out 0   @VOUT@
xdut  in out vdd 0 @CELL@

.control
op
let vds_ref_mv     = 1e3 * v(xdut.x)
let idd_ua         = -1e6 * i(vdd)
let iout_ratio_pct = -100 * i(vout) / @IREF_V@
let vin_mv         = 1e3 * v(in)
print vds_ref_mv idd_ua iout_ratio_pct vin_mv
.endc

.end
} [bench_fields $design]]
    return $text
}

# ------------------------------------------------------------------------
# Output sweep

proc rgc::bench_dc {design} {
    variable bench_vstep
    set fields [bench_fields $design]
    dict set fields VMIN  [dict get $design vout_min]
    dict set fields VSTEP  $bench_vstep
    dict set fields VSHORT [sweep_slack $bench_vstep]

    set text [bench_head $design dc "output sweep testbench"]
    append text [fill {
* The sweep ends at the corner supply, which the control section reads
* through csparam.
.csparam vsupply = {vdd}

vdd   vdd 0   {vdd}
iref  vdd in  @IREF@
vout  out 0   @VOUT@
xdut  in out vdd 0 @CELL@

.control
dc vout @VMIN@ $&vsupply @VSTEP@
let vsweep         = v(out)
let iout           = -i(vout)
let iout_error_pct = 100 * vecmax(abs(iout - @IREF_V@)) / @IREF_V@

* A sweep that aborted leaves no figure. Every full sweep ends less than
* one step under the supply, and 1 uV of slack covers rounding.
if vsweep[length(vsweep) - 1] le ($&vsupply - @VSHORT@)
  unlet iout_error_pct
end
print iout_error_pct
.endc

.end
} $fields]
    return $text
}

# ------------------------------------------------------------------------
# Output resistance

proc rgc::bench_ac {design} {
    variable top_offset
    set fields [bench_fields $design]
    dict set fields OFFSET $top_offset

    set text [bench_head $design ac "output resistance testbench"]
    append text [fill {
* The second run moves OUT to just under the corner supply, read through
* csparam. Every ac run solves its own operating point first.
.csparam vtop = {vdd - @OFFSET@}

vdd   vdd 0   {vdd}
iref  vdd in  @IREF@
vout  out 0   dc @VOUT@ ac 1
xdut  in out vdd 0 @CELL@

.control
ac lin 1 1 1
let rout_mohm = 1e-6 / mag(i(vout))
print rout_mohm

* Dropping the first run's plot keeps a failed second run from reading
* its current.
destroy all
alter vout dc = $&vtop
ac lin 1 1 1
let rout_top_mohm = 1e-6 / mag(i(vout))
print rout_top_mohm
.endc

.end
} $fields]
    return $text
}

# ------------------------------------------------------------------------
# Reference step

proc rgc::bench_tran {design} {
    variable tran_limit_ns
    variable edge_ns
    variable step_us
    variable step_window_us
    variable down_window_us
    set fields [bench_fields $design]
    set down [expr {$step_us + $step_window_us}]
    dict set fields EDGE    [format %g $edge_ns]n
    dict set fields TSTEP   [micro $step_us]
    dict set fields TSTEP_V [micro_value $step_us]
    dict set fields WIDTH   [micro $step_window_us]
    dict set fields TDOWN_V [micro_value $down]
    dict set fields TLATE_V [micro_value [expr {$down - 0.1}]]
    dict set fields TSTOP   [micro [expr {$down + $down_window_us}]]
    dict set fields LIMIT   [format %g $tran_limit_ns]n
    dict set fields TRAN_SHORT [short_run_lines [end_value [expr {$down + $down_window_us}] $tran_limit_ns] \
        {settle_ns settle_down_ns overshoot_pct}]

    set text [bench_head $design tran "reference step testbench"]
    append text [fill {
* I_REF steps from half to full at @TSTEP@ and back to half @WIDTH@ later
vdd   vdd 0   {vdd}
iref  vdd in  dc @IHALF@ pulse(@IHALF@ @IREF@ @TSTEP@ @EDGE@ @EDGE@ @WIDTH@ 1)
vout  out 0   @VOUT@
xdut  in out vdd 0 @CELL@

* The trapezoidal method lets i(vout) ring from step to step, which reads
* as overshoot and delays the 1 % band. With the 5 ns step limit the
* figures lie within 0.1 ns and 0.01 points of a 1 ns limit at tt.
.option method=gear

.control
tran @LIMIT@ @TSTOP@ 0 @LIMIT@
let iout = -i(vout)
let up   = (time ge @TSTEP_V@) * (time lt @TDOWN_V@)
let down = time ge @TDOWN_V@

* settling, where I_OUT last enters the 1 % band after each step, taken
* between the last sample outside and the next one, zero when no sample
* leaves it
let index          = vector(length(time))
let last_index     = length(time) - 1
let dev_up         = abs(iout - @IREF_V@) - 0.01 * @IREF_V@
let dev_down       = abs(iout - @ISTEP_V@) - 0.01 * @ISTEP_V@
let last_up        = vecmax(index * up * (dev_up gt 0))
let last_down      = vecmax(index * down * (dev_down gt 0))
let settle_ns      = 1e9 * (time[last_up] - @TSTEP_V@)
let settle_down_ns = 1e9 * (time[last_down] - @TDOWN_V@)
if last_up lt last_index
  let next = last_up + 1
  if dev_up[next] le 0
    let settle_ns = 1e9 * (time[last_up] - @TSTEP_V@ + (time[next] - time[last_up]) * dev_up[last_up] / (dev_up[last_up] - dev_up[next]))
  end
end
if last_down lt last_index
  let next = last_down + 1
  if dev_down[next] le 0
    let settle_down_ns = 1e9 * (time[last_down] - @TDOWN_V@ + (time[next] - time[last_down]) * dev_down[last_down] / (dev_down[last_down] - dev_down[next]))
  end
end
if settle_ns lt 0
  let settle_ns = 0
end
if settle_down_ns lt 0
  let settle_down_ns = 0
end

* overshoot over the value reached before the down step, in percent of
* the step
let late          = (time ge @TLATE_V@) * up
let final         = mean(iout * late) / mean(late)
let overshoot_pct = 100 * (vecmax(iout * up) - final) / @ISTEP_V@
@TRAN_SHORT@
print settle_ns settle_down_ns overshoot_pct
.endc

.end
} $fields]
    return $text
}

# ------------------------------------------------------------------------
# Start-up

proc rgc::bench_startup {design} {
    variable edge_ns
    variable ramp_us
    variable startup_stop_us
    variable turnon_step_us
    variable turnon_window_us
    variable early_wait_us
    variable startup_limit_ns
    variable turnon_limit_ns
    variable feed_l
    variable feed_ua_per_um
    variable wf_max

    # feed mirror width follows the reference current
    set width [expr {[dict get $design i_ref_ua] / $feed_ua_per_um}]
    set fingers [expr {int(ceil($width / $wf_max))}]

    set early       [expr {$ramp_us + $early_wait_us}]
    set turnon_stop [expr {$turnon_step_us + $turnon_window_us}]
    set early_stop  [expr {$early + $turnon_window_us}]

    set fields [bench_fields $design]
    dict set fields EDGE     [format %g $edge_ns]n
    dict set fields RAMP     [micro $ramp_us]
    dict set fields TSTEP    [micro $turnon_step_us]
    dict set fields TSTEP_V  [micro_value $turnon_step_us]
    dict set fields TSTOP    [micro $startup_stop_us]
    dict set fields TTURNON  [micro $turnon_stop]
    dict set fields TSTOP_US $startup_stop_us
    dict set fields TEARLY   [micro $early]
    dict set fields TEARLY_V [micro_value $early]
    dict set fields TEARLYEND [micro $early_stop]
    dict set fields FEED     "w=[micro $width] l=[micro $feed_l] ng=$fingers m=1"
    set iref [dict get $fields IREF_V]
    dict set fields RAMPON   [overshoot_lines rampon_overshoot_pct {vecmax(iout)} $iref]
    dict set fields TURNON   [overshoot_lines turnon_overshoot_pct {vecmax(iout * after)} $iref]
    dict set fields EARLY    [overshoot_lines early_turnon_overshoot_pct {vecmax(iout * after)} $iref]

    # step limits and end-time guards of the three runs
    dict set fields RAMPLIMIT    [format %g $startup_limit_ns]n
    dict set fields TURNLIMIT    [format %g $turnon_limit_ns]n
    dict set fields RAMPON_SHORT [short_run_lines [end_value $startup_stop_us $startup_limit_ns] \
        {startup_us rampon_overshoot_pct}]
    dict set fields TURNON_SHORT [short_run_lines [end_value $turnon_stop $turnon_limit_ns] \
        turnon_overshoot_pct]
    dict set fields EARLY_SHORT  [short_run_lines [end_value $early_stop $turnon_limit_ns] \
        early_turnon_overshoot_pct]

    set text [bench_head $design startup "start-up testbench"]
    append text [fill {
* Every run ramps VDD from 0. The first has the reference on throughout.
* In the second the reference is off until @TSTEP@, so the mirror sits in
* its zero-current state with VDD up when I_REF turns on. The third turns
* I_REF on shortly after the ramp, before that state has settled. Starting
* from VDD = 0 avoids an operating point of the floating zero state.
.param iref_start = @IREF@
.param iref_delay = @TSTEP@

vdd     vdd 0   pwl(0 0 @RAMP@ {vdd})
iref    pg  0   dc {iref_start} pulse({iref_start} @IREF@ {iref_delay} @EDGE@ @EDGE@ 1 2)
xmpref  pg  pg vdd vdd sg13_lv_pmos @FEED@
xmpout  in  pg vdd vdd sg13_lv_pmos @FEED@
vout    out 0   @VOUT@
xdut    in out vdd 0 @CELL@

* The trapezoidal method lets i(vout) ring from step to step, which reads
* as overshoot and delays the 1 % band. The turn-on runs take a 5 ns step
* limit, which read the same figures as a 1 ns limit at tt.
.option method=gear

.control
tran @RAMPLIMIT@ @TSTOP@ 0 @RAMPLIMIT@
let iout       = -i(vout)
let final      = iout[length(iout) - 1]
let outside    = abs(iout - final) gt (0.01 * final)
let startup_us = 1e6 * vecmax(time * outside)

* A mirror that never starts settles at once on zero current, so a final
* current under half of I_REF is reported as the whole run.
if final lt (0.5 * @IREF_V@)
  let startup_us = @TSTOP_US@
end
@RAMPON@
@RAMPON_SHORT@
print startup_us rampon_overshoot_pct

alterparam iref_start = 0
reset
tran @TURNLIMIT@ @TTURNON@ 0 @TURNLIMIT@
let iout                 = -i(vout)
let after                = time ge @TSTEP_V@
@TURNON@
@TURNON_SHORT@
print turnon_overshoot_pct

alterparam iref_delay = @TEARLY@
reset
tran @TURNLIMIT@ @TEARLYEND@ 0 @TURNLIMIT@
let iout                       = -i(vout)
let after                      = time ge @TEARLY_V@
@EARLY@
@EARLY_SHORT@
print early_turnon_overshoot_pct
.endc

.end
} $fields]
    return $text
}

# ------------------------------------------------------------------------
# Power-up orders and supply events

# Fields of the three benches of power-up orders and supply events
proc rgc::powerup_fields {design} {
    variable edge_ns
    variable ramp_us
    variable feed_l
    variable feed_ua_per_um
    variable wf_max
    variable rail_high
    variable rail_low
    variable late_vdd_us
    variable fast_ramp_ns
    variable load_at_us
    variable load_ramp_us
    variable load_l
    variable event_window_us
    variable supply_step_us
    variable supply_hold_us
    variable supply_edge_ns
    variable event_limit_ns

    set width [expr {[dict get $design i_ref_ua] / $feed_ua_per_um}]
    set fingers [expr {int(ceil($width / $wf_max))}]

    set first_stop [expr {$late_vdd_us + $event_window_us}]
    set load_stop  [expr {$load_at_us + $event_window_us}]
    set step_stop  [expr {$supply_step_us + $event_window_us}]

    set fields [bench_fields $design]
    dict set fields FEED      "w=[micro $width] l=[micro $feed_l] ng=$fingers m=1"
    dict set fields LOAD      "w=[micro $width] l=[micro $load_l] ng=$fingers m=1"
    dict set fields RAIL      $rail_high
    dict set fields RAIL_LOW  $rail_low
    dict set fields LATE      [micro $late_vdd_us]
    dict set fields FAST      [format %g $fast_ramp_ns]n
    dict set fields RAMP      [micro $ramp_us]
    dict set fields FIRSTEND  [micro $first_stop]
    dict set fields LOADAT    [micro $load_at_us]
    dict set fields LOADAT_V  [micro_value $load_at_us]
    dict set fields LOADRAMP  [micro $load_ramp_us]
    dict set fields LOADEND   [micro $load_stop]
    dict set fields STEPAT    [micro $supply_step_us]
    dict set fields STEPAT_V  [micro_value $supply_step_us]
    dict set fields HOLD      [micro $supply_hold_us]
    dict set fields STEPEDGE  [format %g $supply_edge_ns]n
    dict set fields STEPEND   [micro $step_stop]
    dict set fields NEVER     1
    set iref [dict get $fields IREF_V]
    dict set fields PEAK_SLOW [overshoot_lines slow_pct {vecmax(iout)} $iref]
    dict set fields PEAK_LATE [overshoot_lines late_load_overshoot_pct {vecmax(iout * after)} $iref]
    dict set fields PEAK_STEP [overshoot_lines vdd_step_overshoot_pct {vecmax(iout * after)} $iref]

    # step limit and end-time guards of the runs
    dict set fields LIMIT      [format %g $event_limit_ns]n
    dict set fields FAST_SHORT [short_run_lines [end_value $first_stop $event_limit_ns] first]
    dict set fields SLOW_SHORT [short_run_lines [end_value $first_stop $event_limit_ns] slow_pct]
    dict set fields LATE_SHORT [short_run_lines [end_value $load_stop $event_limit_ns] \
        late_load_overshoot_pct]
    dict set fields STEP_SHORT [short_run_lines [end_value $step_stop $event_limit_ns] \
        vdd_step_overshoot_pct]

    return $fields
}

# Circuit part shared by the three benches: the feed mirror on its own
# rail, the load diode on its own supply and VDD with its events. PARAMS
# sets the starting values that differ from I_REF before VDD.
proc rgc::powerup_circuit {fields params} {
    set values [dict merge [dict create vdd_at @LATE@ vdd_ramp @FAST@ vdd_top "{vdd}" \
        load_at 1n step_at @NEVER@] $params]
    set text {}
    foreach name {vdd_at vdd_ramp vdd_top load_at step_at} {
        append text [format ".param %-9s = %s\n" $name [dict get $values $name]]
    }
    append text ".param step_low  = @RAIL_LOW@\n"
    append text {
vrail   rail 0   @RAIL@
vdd     vdd  0   pwl(0 0 {vdd_at} 0 {vdd_at + vdd_ramp} {vdd_top} {step_at} {vdd_top}
+                    {step_at + @STEPEDGE@} {step_low} {step_at + @HOLD@} {step_low}
+                    {step_at + @HOLD@ + @STEPEDGE@} {vdd_top})
vload   supply 0 pwl(0 0 {load_at} 0 {load_at + @LOADRAMP@} {vdd_top})
iref    pg   0   @IREF@
xmpref  pg   pg rail rail sg13_lv_pmos @FEED@
xmpout  in   pg rail rail sg13_lv_pmos @FEED@
xmload  out  out supply supply sg13_lv_pmos @LOAD@
xdut    in out vdd 0 @CELL@

* The trapezoidal method lets the currents ring from step to step. The
* 5 ns step limit reads the peaks within 0.2 points of a 1 ns limit at
* ff_cold and runs four times faster.
.option method=gear
}
    return [fill $text $fields]
}

proc rgc::powerup_bench {design bench title note params control} {
    set fields [powerup_fields $design]
    set text [bench_head $design $bench $title]
    append text [fill $note $fields]
    append text "\n" [powerup_circuit $fields $params]
    append text [fill $control $fields]
    return $text
}

proc rgc::bench_powerup {design} {
    return [powerup_bench $design powerup "power-up testbench, I_REF before VDD" {
* The feed mirror sits on a rail of its own at @RAIL@ V, so I_REF can be
* present while the block's VDD is still 0. Run 1 and 2 ramp VDD at @LATE@
* in @FAST@ and in @RAMP@, with the load's supply up from the start. The
* figure is the larger peak of I_OUT above I_REF.
} {} {
.control
tran @LIMIT@ @FIRSTEND@ 0 @LIMIT@
let iout  = -i(vload)
let first = 100 * (vecmax(iout) - @IREF_V@) / @IREF_V@
@FAST_SHORT@
set fast_pct = "$&first"

alterparam vdd_ramp = @RAMP@
reset
tran @LIMIT@ @FIRSTEND@ 0 @LIMIT@
let iout  = -i(vload)
@PEAK_SLOW@
@SLOW_SHORT@

* The larger peak is taken as (a + b + |a - b|) / 2 rather than with if,
* so a run without a value leaves no figure instead of being skipped.
let iref_first_overshoot_pct = ($fast_pct + slow_pct + abs($fast_pct - slow_pct)) / 2
print iref_first_overshoot_pct
.endc

.end
}]
}

proc rgc::bench_lateload {design} {
    return [powerup_bench $design lateload "power-up testbench, load after VDD" {
* VDD ramps from 0 in @RAMP@. The supply of the load, a kit pmos diode on
* OUT, is held at 0 until @LOADAT@ and ramps in @LOADRAMP@. The figure is the peak
* of I_OUT above I_REF after the load's ramp starts.
} {vdd_at 1n vdd_ramp @RAMP@ load_at @LOADAT@} {
.control
tran @LIMIT@ @LOADEND@ 0 @LIMIT@
let iout  = -i(vload)
let after = time ge @LOADAT_V@
@PEAK_LATE@
@LATE_SHORT@
print late_load_overshoot_pct
.endc

.end
}]
}

proc rgc::bench_vddstep {design} {
    return [powerup_bench $design vddstep "supply step testbench" {
* VDD ramps from 0 to {vdd} in @RAMP@, steps to @RAIL_LOW@ V at @STEPAT@ and back
* @HOLD@ later, with @STEPEDGE@ edges, and the load is up from the start.
* The sign-off row runs it with {vdd} at @RAIL@ V. The figure is the peak
* of I_OUT above I_REF after the first edge.
} {vdd_at 1n vdd_ramp @RAMP@ step_at @STEPAT@} {
.control
tran @LIMIT@ @STEPEND@ 0 @LIMIT@
let iout  = -i(vload)
let after = time ge @STEPAT_V@
@PEAK_STEP@
@STEP_SHORT@
print vdd_step_overshoot_pct
.endc

.end
}]
}

# ------------------------------------------------------------------------
# Output floor

proc rgc::bench_floor {design} {
    variable floor_vstep
    set fields [bench_fields $design]
    dict set fields VSTEP  $floor_vstep
    dict set fields VSHORT [sweep_slack $floor_vstep]

    set text [bench_head $design floor "output floor testbench"]
    append text [fill {
* The sweep runs from 0 up to the corner supply, read through csparam.
.csparam vsupply = {vdd}

vdd   vdd 0   {vdd}
iref  vdd in  @IREF@
vout  out 0   @VOUT@
xdut  in out vdd 0 @CELL@

.control
dc vout 0 $&vsupply @VSTEP@
let vsweep     = v(out)
let iout       = -i(vout)
let index      = vector(length(vsweep))
let last_index = length(vsweep) - 1

* floor, where I_OUT last enters the 1 % band of I_REF, taken between the
* last sample outside and the next one, the start of the sweep when no
* sample leaves it
let dev           = abs(iout - @IREF_V@) - 0.01 * @IREF_V@
let last          = vecmax((index + 1) * (dev gt 0)) - 1
let vout_floor_mv = 1e3 * vsweep[0]
if last ge 0
  let vout_floor_mv = 1e3 * vsweep[last]
  if last lt last_index
    let next          = last + 1
    let vout_floor_mv = 1e3 * (vsweep[last] + (vsweep[next] - vsweep[last]) * dev[last] / (dev[last] - dev[next]))
  end
end

* An output still outside at the top keeps the last sample, at least VDD,
* which fails the row. A sweep that aborted leaves no figure, because its
* last sample would read as a floor. Every full sweep ends less than one
* step under the supply, on the step grid or off it, and 1 uV of slack
* covers rounding.
if vsweep[last_index] le ($&vsupply - @VSHORT@)
  unlet vout_floor_mv
end
print vout_floor_mv
.endc

.end
} $fields]
    return $text
}

# ------------------------------------------------------------------------
# Starved load

# Control lines of the peak-to-peak ripple of V(OUT) in the window. A run
# that aborted before its end leaves ripple_mv undefined.
proc rgc::ripple_lines {fields} {
    return [fill {let after     = time ge @TFROM_V@
let high      = vecmax(v(out) * after + vecmin(v(out)) * (1 - after))
let low       = vecmin(v(out) * after + vecmax(v(out)) * (1 - after))
let ripple_mv = 1e3 * (high - low)
@RIPPLE_SHORT@} $fields]
}

proc rgc::bench_starve {design} {
    variable starve_step_ns
    variable starve_stop_us
    variable starve_window_us
    set fields [powerup_fields $design]
    set from [expr {$starve_stop_us - $starve_window_us}]
    dict set fields TSTEP   [format %g $starve_step_ns]n
    dict set fields TSTOP   [micro $starve_stop_us]
    dict set fields RIPPLE_SHORT [short_run_lines [end_value $starve_stop_us $starve_step_ns] ripple_mv]
    dict set fields TFROM   [micro $from]
    dict set fields TFROM_V [micro_value $from]
    dict set fields RIPPLE  [ripple_lines $fields]

    set text [bench_head $design starve "starved load testbench"]
    append text [fill {
* A kit pmos source on a rail of its own feeds OUT with less than I_REF,
* 90 % in the first run, 50 % in the second and 10 % in the third. VDD
* ramps from 0 in every run. The figure is the largest peak-to-peak
* ripple of V(OUT) from @TFROM@ on.
.param frac = 0.9

vdd     vdd  0   pwl(0 0 @RAMP@ {vdd})
vrail   rail 0   {vdd}
iref    vdd  in  @IREF@
iload   pg   0   {frac * @IREF_V@}
xmlref  pg   pg  rail rail sg13_lv_pmos @LOAD@
xmlout  out  pg  rail rail sg13_lv_pmos @LOAD@
xdut    in out vdd 0 @CELL@

.option method=gear

.control
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
@RIPPLE@
set ripple_90 = "$&ripple_mv"

alterparam frac = 0.5
reset
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
@RIPPLE@
set ripple_50 = "$&ripple_mv"

alterparam frac = 0.1
reset
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
@RIPPLE@

* The larger of two values is taken as (a + b + |a - b|) / 2 rather than
* with if, so a run without a value leaves no figure instead of being
* skipped.
let larger                 = ($ripple_90 + $ripple_50 + abs($ripple_90 - $ripple_50)) / 2
let starved_load_ripple_mv = (larger + ripple_mv + abs(larger - ripple_mv)) / 2
print starved_load_ripple_mv
.endc

.end
} $fields]
    return $text
}
