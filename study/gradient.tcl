#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# gradient.tcl
# Mirror ratio under a linear V_TH gradient, extracted netlist
# ------------------------------------------------------------------------

# Every transistor of the extracted netlist gets a gate source of the
# local V_TH shift, taken from its position in Magic's flat .ext file.
# Magic's flat netlist ties the .ext devices to the X numbers, which the
# extracted netlist of the cell keeps.

proc fail {message} {
    return -code error -errorcode {GRADIENT} "gradient: $message"
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------
# Positions

# Transistors of the .ext file: model, x, y in um, and a key of model,
# gate, the two diffusion nets, bulk, W and L. The scale line gives the
# length of one unit in centimicrons.
proc read_ext {path} {
    set unit {}
    set list {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp {^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> r c l]} {
            if {![string is double -strict $l] || $l <= 0} {
                fail "$path line $number: bad scale line"
            }
            set unit [expr {$l / 100.0}]
            continue
        }
        if {![string match "device msubckt *" $line]} continue
        if {$unit eq {}} {
            fail "$path line $number: device line before the scale line"
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields kind class model x1 y1 x2 y2
        set names [lmap field [lrange $fields 7 end] {
            if {![string match {"*"} $field]} continue
            string trim $field \"
        }]
        set w {}
        set l {}
        foreach field $fields {
            regexp {^w=(\d+)$} $field -> w
            regexp {^l=(\d+)$} $field -> l
        }
        if {![string is integer -strict $x1] || ![string is integer -strict $y1]
                || $w eq {} || $l eq {} || [llength $names] < 4} {
            fail "$path line $number: garbled device line"
        }
        lassign $names bulk gate first second
        set key [device_key $model $gate $first $second $bulk \
            [expr {$w * $unit}] [expr {$l * $unit}]]
        lappend list [list $model [expr {$x1 * $unit}] [expr {$y1 * $unit}] $key]
    }
    if {$unit eq {}} {
        fail "$path has no scale line"
    }
    if {![llength $list]} {
        fail "$path has no transistor"
    }
    return $list
}

proc device_key {model gate first second bulk w l} {
    return [list $model $gate [lsort [list $first $second]] $bulk \
        [format %.3f $w] [format %.3f $l]]
}

proc micro {text} {
    if {![regexp {^([0-9.eE+-]+)u$} $text -> value] || ![string is double -strict $value]} {
        fail "unparsed size $text"
    }
    return $value
}

# Positions of the devices of Magic's flat netlist, by index. Parallel
# fingers share a key, and any order among them is the same circuit.
proc read_positions {ext_path flat_path} {
    set pool {}
    foreach device [read_ext $ext_path] {
        lassign $device model x y key
        dict lappend pool $key [list $model $x $y]
    }
    set positions {}
    foreach line [split [slurp $flat_path] \n] {
        if {![regexp {^X(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
                $line -> index drain gate source bulk model rest]} continue
        if {![regexp {\mw=(\S+)} $rest -> w] || ![regexp {\ml=(\S+)} $rest -> l]} {
            fail "$flat_path: no W or L on X$index"
        }
        set key [device_key $model $gate $drain $source $bulk [micro $w] [micro $l]]
        if {![dict exists $pool $key] || ![llength [dict get $pool $key]]} {
            fail "$flat_path: X$index has no device in the .ext file"
        }
        set list [dict get $pool $key]
        dict set positions $index [lindex $list 0]
        dict set pool $key [lrange $list 1 end]
    }
    dict for {key list} $pool {
        if {[llength $list]} {
            fail "$ext_path: [llength $list] device(s) of [lindex $key 0] not in the flat netlist"
        }
    }
    if {![dict size $positions]} {
        fail "$flat_path has no transistor"
    }
    return $positions
}

# ------------------------------------------------------------------------
# Netlist

# Subcircuit text with a gate source on every transistor. SHIFTS maps
# the device index to its V_TH shift in volts; nmos gates are lowered
# and pmos gates raised by the shift.
proc shifted_netlist {text positions shifts} {
    set lines {}
    set seen 0
    foreach line [split $text \n] {
        if {[regexp {^X(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
                $line -> index drain gate source bulk model rest]} {
            if {![dict exists $positions $index]} {
                fail "device X$index has no position"
            }
            if {[lindex [dict get $positions $index] 0] ne $model} {
                fail "device X$index is $model in the netlist and [lindex [dict get $positions $index] 0] in the flat netlist"
            }
            incr seen
            set shift [expr {[dict exists $shifts $index] ? [dict get $shifts $index] : 0.0}]
            set inner gate_shift_$index
            lappend lines "X$index $drain $inner $source $bulk $model $rest"
            if {$model eq "sg13_lv_nmos"} {
                lappend lines "Vshift_$index $gate $inner dc [format %.6e $shift]"
            } else {
                lappend lines "Vshift_$index $inner $gate dc [format %.6e $shift]"
            }
            continue
        }
        if {[regexp {^X\d+\s} $line] && ![regexp {cap_cmim} $line]} {
            fail "unparsed device line: $line"
        }
        lappend lines $line
    }
    if {!$seen} {
        fail "the netlist has no transistor"
    }
    return [join $lines \n]
}

# Transistor indices of a net signature (drain gate source), for the
# centroids and the single-device case
proc signature_devices {text drain gate source} {
    set list {}
    foreach line [split $text \n] {
        if {[regexp {^X(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_[np]mos} $line -> index d g s]} {
            if {$g eq $gate && (($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain))} {
                lappend list $index
            }
        }
    }
    return $list
}

# ------------------------------------------------------------------------
# Runs

proc run_case {dir name cell netlist corner} {
    set case [file join $dir $name]
    file mkdir $case
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $spiceinit [file join $case .spiceinit]
    set handle [open [file join $case cell.spice] w]
    puts $handle $netlist
    close $handle

    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set handle [open [file join $case run.sp] w]
    puts $handle "$cell under a V_TH gradient, case $name
.lib [file join $models cornerMOSlv.lib] mos_$corner
.lib [file join $models cornerCAP.lib] cap_typ
.include cell.spice
.temp 27
vdd   vdd 0   1.2
iref  vdd in  10u
vout  out 0   0.6
xdut  in out vdd 0 $cell
.control
set num_threads=1
op
print -100*i(vout)/10e-6 1e3*(v(xdut.x)-v(xdut.y))
.endc
.end"
    close $handle

    set here [pwd]
    cd $case
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $here
    set ratio {}
    set offset {}
    foreach line [split $output \n] {
        regexp {^-100\*i\(vout\)/10e-6\s*=\s*(\S+)} $line -> ratio
        regexp {^1e3\*\(v\(xdut\.x\)-v\(xdut\.y\)\)\s*=\s*(\S+)} $line -> offset
    }
    if {$ratio eq {} || $offset eq {}} {
        fail "ngspice printed no result for case $name (status $status)"
    }
    return [list $ratio $offset]
}

# ------------------------------------------------------------------------
# Main

proc main {argv} {
    set options [dict create --corner tt]
    foreach {option value} $argv {
        if {$option ni {--ext --flat --netlist --out --cell --corner}} {
            fail "usage: gradient.tcl --ext FILE --flat FILE --netlist FILE --cell NAME --out DIR \[--corner tt\]"
        }
        dict set options $option $value
    }
    foreach option {--ext --flat --netlist --out --cell} {
        if {![dict exists $options $option]} {
            fail "missing $option"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set ::env(PDK) ihp-sg13g2
    set positions [read_positions [dict get $options --ext] [dict get $options --flat]]
    set text [slurp [dict get $options --netlist]]
    set cell [dict get $options --cell]
    set corner [dict get $options --corner]
    set dir [dict get $options --out]
    file mkdir $dir

    # Centre of the transistors, so the gradient adds no common shift
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    dict for {index position} $positions {
        lassign $position model x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        incr count
    }
    set centre_x [expr {$sum_x / $count}]
    set centre_y [expr {$sum_y / $count}]

    # Cases: name, axis, gradient in V/um
    set cases {
        none     x 0
        x_1mVmm  x 1e-6
        y_1mVmm  y 1e-6
        x_0.1mVum x 1e-4
        y_0.1mVum y 1e-4
    }
    set results {}
    foreach {name axis slope} $cases {
        set shifts {}
        dict for {index position} $positions {
            lassign $position model x y
            set distance [expr {$axis eq "x" ? $x - $centre_x : $y - $centre_y}]
            dict set shifts $index [expr {$slope * $distance}]
        }
        dict set results $name [run_case $dir $name $cell [shifted_netlist $text $positions $shifts] $corner]
    }

    # One device alone: every finger of M_OUT 1 mV higher
    set fingers [signature_devices $text y IN VSS]
    if {![llength $fingers]} {
        fail "no M_OUT finger (drain y, gate IN, source VSS) in the netlist"
    }
    set shifts {}
    foreach index $fingers {
        dict set shifts $index 1e-3
    }
    dict set results out_1mV [run_case $dir out_1mV $cell [shifted_netlist $text $positions $shifts] $corner]

    lassign [dict get $results none] ratio_0 offset_0
    puts [format "%-10s %14s %12s %16s %12s" case iout_iref_pct shift_pct "vx_vy_mv" shift_mv]
    dict for {name values} $results {
        lassign $values ratio offset
        puts [format "%-10s %14.4f %12.4f %16.4f %12.4f" $name $ratio \
            [expr {$ratio - $ratio_0}] $offset [expr {$offset - $offset_0}]]
    }

    # Centroids of the M_REF and M_OUT fingers from the .ext positions
    foreach {label drain} {M_REF x M_OUT y} {
        set list [signature_devices $text $drain IN VSS]
        set sx 0.0
        set sy 0.0
        foreach index $list {
            set sx [expr {$sx + [lindex [dict get $positions $index] 1]}]
            set sy [expr {$sy + [lindex [dict get $positions $index] 2]}]
        }
        puts [format "%-6s %d fingers, centroid of the device points %.3f %.3f um" $label \
            [llength $list] [expr {$sx / [llength $list]}] [expr {$sy / [llength $list]}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
