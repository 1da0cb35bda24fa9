# ------------------------------------------------------------------------
# emit_layout.tcl
# Magic layout script of the mirror
# ------------------------------------------------------------------------

namespace eval rgc {
    # Widest generated pmos cell, um
    variable part_width 30.0
}

# ------------------------------------------------------------------------
# Units

proc rgc::layout_number {value} {
    set text [format %.3f [expr {round($value / 0.005) * 0.005}]]
    return [string trimright [string trimright $text 0] .]
}

# Generator parameters of one cell of a device with the given fingers.
# Gate contacts are drawn on top only, so Metal2 can leave the sources
# and drains downwards. The generator's conn_gates stays off, because its
# Metal2 gate bar comes closer than M2.b to the source and drain straps.
proc rgc::layout_params {device fingers} {
    if {[dict get $device model] eq "cap_cmim"} {
        return [list w [layout_number [dict get $device w]] \
            l [layout_number [dict get $device l]]]
    }
    set finger [expr {double([dict get $device w]) / [dict get $device nf]}]
    set params [list w [layout_number $finger] l [layout_number [dict get $device l]] \
        nf $fingers botc 0]

    # On fingers narrower than 0.25 um the full-length gate contact comes
    # within M1.b of the diffusion contacts, so it is cut to the middle half.
    if {$finger < 0.25} {
        lappend params polycov 50 viagate 50
    }
    return $params
}

proc rgc::layout_pins {device} {
    if {[dict get $device model] eq "cap_cmim"} {
        lassign [dict get $device pins] plus minus
        return [list PLUS $plus MINUS $minus]
    }
    lassign [dict get $device pins] drain gate source
    return [list D $drain G $gate S $source]
}

proc rgc::layout_unit {name device fingers {flip 0}} {
    return [list $name [dict get $device model] \
        [layout_params $device $fingers] [layout_pins $device] $flip]
}

# One unit a finger
proc rgc::layout_fingers {device {flip 0}} {
    set name [dict get $device name]
    set list {}
    for {set finger 1} {$finger <= [dict get $device nf]} {incr finger} {
        lappend list [layout_unit ${name}_F$finger $device 1 $flip]
    }
    return $list
}

# Wide devices are split into cells of about part_width. The finger
# pitch of the generator is L plus 0.38 um.
proc rgc::layout_parts {device {flip 0}} {
    variable part_width
    set name [dict get $device name]
    set fingers [dict get $device nf]
    set most [expr {max(1, int($part_width / ([dict get $device l] + 0.38)))}]
    set parts [expr {($fingers + $most - 1) / $most}]
    if {$parts == 1} {
        return [list [layout_unit $name $device $fingers $flip]]
    }
    set list {}
    for {set part 1} {$part <= $parts} {incr part} {
        set count [expr {$fingers / $parts + ($part <= $fingers % $parts)}]
        lappend list [layout_unit ${name}_P$part $device $count $flip]
    }
    return $list
}

# Width that the generator will give a row, for packing only
proc rgc::layout_row_width {units} {
    set width -0.6
    foreach unit $units {
        lassign $unit name model params
        set width [expr {$width + 0.6 + 0.3 + [dict get $params nf] * ([dict get $params l] + 0.38)}]
    }
    return $width
}

proc rgc::layout_dummy {name device} {
    set dummy [dict merge $device [dict create name $name \
        pins {VSS VSS VSS VSS} w [expr {double([dict get $device w]) / [dict get $device nf]}] nf 1]]
    return [layout_unit $name $dummy 1]
}

# ------------------------------------------------------------------------
# Floorplan

# Rows from the bottom: the matched M_REF and M_OUT row, the M_OS stacks
# with M_BIAS, the M_B pair with the cascodes, then the pmos rows. The
# r half is drawn left of the axis and the o half mirrored to the right.
proc rgc::layout_floorplan {sizes} {
    set devices [instances $sizes]
    foreach device $devices {
        dict set named [dict get $device name] $device
        dict lappend roles [dict get $device role] [dict get $device name]
    }
    set half_r {}
    set half_o {}
    foreach name [dict keys $named] {
        if {[regexp {^(M_[A-Z]+|C_OS)R(_\d+)?$} $name -> stem tail]} {
            lappend half_r $name
            lappend half_o ${stem}O$tail
        }
    }

    set rows {}
    set dummies 0

    # Matched row, ABBA ABBA with a dummy at each end
    set reference [layout_fingers [dict get $named M_REF]]
    set output    [layout_fingers [dict get $named M_OUT]]
    set row {}
    set count [llength $reference]
    for {set slot 0} {$slot < 2 * $count} {incr slot} {
        if {$slot % 4 == 0 || $slot % 4 == 3} {
            set reference [lassign $reference unit]
        } else {
            set output [lassign $output unit]
        }
        lappend row $unit
    }
    set edge [dict get $named M_REF]
    set row [concat [list [layout_dummy M_DUMMY_[incr dummies] $edge]] $row \
        [list [layout_dummy M_DUMMY_[incr dummies] $edge]]]
    lappend rows [list nmos $row]

    # M_OS stacks interleaved, segment i of M_OSO mirroring segment i of M_OSR
    set left  [lsort -dictionary [lsearch -all -inline -regexp [dict get $roles os] {^M_OSR}]]
    set right [lsort -dictionary [lsearch -all -inline -regexp [dict get $roles os] {^M_OSO}]]
    set segments [llength $left]
    set group [lrepeat [expr {2 * $segments}] {}]
    for {set index 0} {$index < $segments} {incr index} {
        lset group [expr {2 * $index}] \
            [layout_unit [lindex $left $index] [dict get $named [lindex $left $index]] \
                [dict get $named [lindex $left $index] nf]]
        lset group [expr {2 * $segments - 1 - 2 * $index}] \
            [layout_unit [lindex $right $index] [dict get $named [lindex $right $index]] \
                [dict get $named [lindex $right $index] nf] 1]
    }
    set edge [dict get $named [lindex $left 0]]
    set group [concat [list [layout_dummy M_DUMMY_[incr dummies] $edge]] $group \
        [list [layout_dummy M_DUMMY_[incr dummies] $edge]]]

    # M_BIAS segments split to both sides of the M_OS group
    set bias {}
    foreach name [lsort -dictionary [dict get $roles bias]] {
        lappend bias [layout_unit $name [dict get $named $name] [dict get $named $name nf]]
    }
    set split [expr {([llength $bias] + 1) / 2}]
    lappend rows [list nmos [concat [lrange $bias 0 [expr {$split - 1}]] $group \
        [lrange $bias $split end]]]

    # M_B pair interdigitated between the cascodes
    set pair {}
    set fingers_r [layout_fingers [dict get $named M_BR]]
    set fingers_o [layout_fingers [dict get $named M_BO] 1]
    foreach unit_r $fingers_r unit_o $fingers_o {
        lappend pair $unit_r $unit_o
    }
    set edge [dict get $named M_BR]
    set row [concat \
        [layout_parts [dict get $named M_CASR]] \
        [list [layout_dummy M_DUMMY_[incr dummies] $edge]] $pair \
        [list [layout_dummy M_DUMMY_[incr dummies] $edge]] \
        [layout_parts [dict get $named M_CASO] 1]]
    lappend rows [list nmos $row]

    # pmos: M_PD in the middle of the first row, then M_PA and M_PS parts
    # outwards, a new row where the widest row so far ends
    foreach role {pd pa ps} {
        set parts($role,r) {}
        set parts($role,o) {}
        foreach name [lsort -dictionary [dict get $roles $role]] {
            if {[regexp {O(_\d+)?$} $name] && $role ne "pd"} {
                lappend parts($role,o) {*}[layout_parts [dict get $named $name] 1]
            } else {
                lappend parts($role,r) {*}[layout_parts [dict get $named $name]]
            }
        }
    }
    set limit 0
    foreach row $rows {
        set limit [expr {max($limit, [layout_row_width [lindex $row 1]])}]
    }
    set row $parts(pd,r)
    set width [layout_row_width $row]
    set first [concat [lrange $parts(pa,r) 0 0] $row [lrange $parts(pa,o) 0 0]]
    set limit [expr {max($limit, [layout_row_width $first])}]
    foreach unit_r [concat $parts(pa,r) $parts(ps,r)] unit_o [concat $parts(pa,o) $parts(ps,o)] {
        set pair [expr {2 * ([layout_row_width [list $unit_r]] + 0.6)}]
        if {[llength $row] && $width + $pair > $limit + 1e-6} {
            lappend rows [list pmos $row]
            set row {}
            set width -0.6
        }
        set row [concat [list $unit_r] $row [list $unit_o]]
        set width [expr {$width + $pair}]
    }
    lappend rows [list pmos $row]

    # MIM units, first unit of each half next to the axis
    set caps_r {}
    set caps_o {}
    foreach name [lsort -dictionary [dict get $roles cos]] {
        if {[string match C_OSR* $name]} {
            lappend caps_r [layout_unit $name [dict get $named $name] 1]
        } else {
            lappend caps_o [layout_unit $name [dict get $named $name] 1 1]
        }
    }

    # C_GO units, placed clear of the nmos rows
    set grid {}
    foreach name [lsort -dictionary [dict get $roles cgo]] {
        lappend grid [layout_unit $name [dict get $named $name] 1]
    }

    # Nets that reach a terminal
    set nets {}
    foreach unit [concat {*}[lmap row $rows {lindex $row 1}] $caps_r $caps_o] {
        foreach net [dict values [lindex $unit 3]] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }

    # Nets of the two halves, paired for mirrored tracks and trunks
    set pairs {}
    foreach name_r $half_r name_o $half_o {
        if {![dict exists $named $name_o]} continue
        foreach net_r [dict get $named $name_r pins] net_o [dict get $named $name_o pins] {
            if {$net_r ne $net_o && [lsearch -exact $pairs $net_r] < 0} {
                lappend pairs $net_r $net_o
            }
        }
    }

    return [dict create rows $rows caps [list $caps_r $caps_o] grid $grid \
        pairs $pairs nets $nets]
}

# ------------------------------------------------------------------------
# Script

proc rgc::emit_layout {design sizes dir} {
    set cell [dict get $design name]
    set plan [layout_floorplan $sizes]

    set body [list "load $cell -silent" "drc off" {}]

    lappend body "# Devices"
    foreach row [dict get $plan rows] {
        foreach unit [lindex $row 1] {
            lappend body "lay::unit $unit"
        }
    }
    foreach unit [concat {*}[dict get $plan caps] [dict get $plan grid]] {
        lappend body "lay::unit $unit"
    }

    lappend body {} "# Rows, bottom up"
    foreach row [dict get $plan rows] {
        set names {}
        foreach unit [lindex $row 1] {
            lappend names [lindex $unit 0]
        }
        lappend body "lay::row [lindex $row 0] [list $names]"
    }
    set sides {}
    foreach side [dict get $plan caps] {
        set names {}
        foreach unit $side {
            lappend names [lindex $unit 0]
        }
        lappend sides [list $names]
    }
    lappend body "lay::caprow [join $sides]"
    lappend body "lay::capgrid [list [lmap unit [dict get $plan grid] {lindex $unit 0}]]"

    lappend body {} "# Mirrored nets and pins"
    foreach {left right} [dict get $plan pairs] {
        lappend body "lay::pair $left $right"
    }
    lappend body "lay::pin IN" "lay::pin OUT"

    lappend body {} "# Placement and taps" "lay::plan" "lay::pads" "lay::taps"

    # Every net but the feedback nets
    lappend body {} "# Wires"
    foreach net [lsort -dictionary [dict get $plan nets]] {
        if {$net in {gcr gco}} continue
        lappend body "lay::wire $net"
    }

    # Feedback wire gcr, from the M_PAR and M_BR drains to the M_CASR gate
    lappend body {} "# Feedback wire gcr" "lay::wire gcr"

    # Feedback wire gco, from the M_PAO and M_BO drains to the M_CASO gate
    lappend body {} "# Feedback wire gco" "lay::wire gco"

    # C_GO plates, joined to VSS and landed on the gco trunk by vias of
    # their own, so the gco wire stays the mirror image of gcr
    lappend body {} "# C_GO plates" "lay::capgrid_wire"

    lappend body {} "# Pins" "lay::supply_pin VSS nmos" "lay::supply_pin VDD pmos"
    lappend body {} "# Output" "select top cell" "gds write $cell.gds"

    set text {}
    foreach line [banner_lines $design layout/$cell.tcl] {
        append text "# $line\n"
    }
    append text {
# Drawing library, found from this script upwards, so the built and the
# committed copy of the script both run
set library [file dirname [file normalize [info script]]]
while {![file exists [file join $library tool layout_library.tcl]]} {
    if {[file dirname $library] eq $library} {
        puts stderr "tool/layout_library.tcl not found above [info script]"
        exit 1
    }
    set library [file dirname $library]
}
source [file join $library tool layout_library.tcl]
}
    append text "\n# [string repeat - 72]\n# Layout of $cell\n\n"
    append text "proc lay::main {} \{\n"
    foreach line $body {
        append text [string trimright "    $line"] "\n"
    }
    append text "\}\n\n"
    append text "if {\[catch lay::main\]} {\n    puts stderr \$::errorInfo\n    exit 1\n}\n"
    append text "puts \"wrote $cell.gds\"\nquit -noprompt\n"

    write_file [file join $dir layout.tcl] $text
    return {layout.tcl}
}
