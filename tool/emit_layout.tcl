# ------------------------------------------------------------------------
# emit_layout.tcl
# Magic layout script of the mirror
# ------------------------------------------------------------------------

namespace eval rgc {
    # Widest generated pmos cell, um
    variable part_width 30.0

    # Matched groups and the devices of their two sides
    variable matched_groups {
        ref_out M_REF M_OUT
        b       M_BR  M_BO
        os      M_OSR M_OSO
        pa      M_PAR M_PAO
        ps      M_PSR M_PSO
    }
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

    # Below 0.44 um of length the Metal2 of the gate via comes within M2.b
    # of the full-width source and drain vias, so those take one via at
    # the end away from the gate.
    if {[dict get $device l] < 0.44} {
        lappend params viasrc -1 viadrn -1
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
    set net [expr {[dict get $device model] eq "sg13_lv_pmos" ? "VDD" : "VSS"}]
    set dummy [dict merge $device [dict create name $name \
        pins [list $net $net $net $net] w [expr {double([dict get $device w]) / [dict get $device nf]}] nf 1]]
    return [layout_unit $name $dummy 1]
}

# Units of one side of a matched group: the fingers of each segment, or
# the segment whole when it has one finger
proc rgc::layout_side {named names} {
    set list {}
    foreach name [lsort -dictionary $names] {
        lappend list {*}[layout_fingers [dict get $named $name]]
    }
    return $list
}

# Blocks of two equal sides, ABBA and BAAB in turn from PHASE. Every
# block is symmetric, so the sides share their centroid in any row built
# of blocks. Alternate blocks also give both sides the same spread, which
# a steep gradient would otherwise turn into a second-order error.
proc rgc::layout_abba {side_a side_b {phase 0}} {
    if {[llength $side_a] != [llength $side_b] || [llength $side_a] % 2} {
        return -code error -errorcode {RGC LAYOUT} \
            "a matched row needs an even and equal count of units on each side, not [llength $side_a] and [llength $side_b]"
    }
    set row {}
    set block $phase
    foreach {a1 a2} $side_a {b1 b2} $side_b {
        if {$block % 2} {
            lappend row $b1 $a1 $a2 $b2
        } else {
            lappend row $a1 $b1 $b2 $a2
        }
        incr block
    }
    return $row
}

proc rgc::layout_framed {row dummy_device first} {
    upvar $first count
    return [concat [list [layout_dummy M_DUMMY_[incr count] $dummy_device]] $row \
        [list [layout_dummy M_DUMMY_[incr count] $dummy_device]]]
}

# Blocks of four units in rows no wider, with their dummies, than LIMIT
proc rgc::layout_block_rows {blocks edge limit} {
    set rows {}
    set row {}
    foreach {a1 b1 b2 a2} $blocks {
        set trial [concat $row [list $a1 $b1 $b2 $a2]]
        if {[llength $row] && [layout_row_width [layout_framed $trial $edge none]] > $limit + 1e-6} {
            lappend rows $row
            set trial [list $a1 $b1 $b2 $a2]
        }
        set row $trial
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}

# M_PA in an even count of equal parts of at most part_width
proc rgc::layout_even_parts {device} {
    variable part_width
    set name [dict get $device name]
    set fingers [dict get $device nf]
    set most [expr {max(1, int($part_width / ([dict get $device l] + 0.38)))}]
    set parts [expr {($fingers + $most - 1) / $most}]
    if {$parts % 2} {
        incr parts
    }
    while {$parts <= $fingers && $fingers % $parts} {
        incr parts 2
    }
    if {$parts > $fingers} {
        return -code error -errorcode {RGC LAYOUT} \
            "$name of $fingers fingers cannot be cut in an even count of equal parts"
    }
    set list {}
    for {set part 1} {$part <= $parts} {incr part} {
        lappend list [layout_unit ${name}_P$part $device [expr {$fingers / $parts}]]
    }
    return $list
}

# ------------------------------------------------------------------------
# Floorplan

# Rows from the bottom: the M_REF and M_OUT row, the M_OS stacks with
# M_BIAS, the M_B pair with the cascodes, then the pmos rows. Every
# matched row is built of ABBA blocks in one orientation with a dummy at
# each end, so both sides of a group share their centroid. The pmos rows
# are the M_PA rows below and above the row of M_PD, which carries M_PS
# beside it, and any M_PS left over goes to rows of its own on top.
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
    proc side {roles role pattern} {
        lsearch -all -inline -regexp [dict get $roles $role] $pattern
    }

    set rows {}
    set dummies 0

    # M_REF and M_OUT
    set row [layout_abba [layout_fingers [dict get $named M_REF]] \
        [layout_fingers [dict get $named M_OUT]]]
    lappend rows [list nmos [layout_framed $row [dict get $named M_REF] dummies]]

    # M_OS stacks, M_BIAS segments split to both sides
    set os_r [side $roles os {^M_OSR}]
    set os_o [side $roles os {^M_OSO}]
    set group [layout_abba [layout_side $named $os_r] [layout_side $named $os_o]]
    set group [layout_framed $group [dict get $named [lindex $os_r 0]] dummies]
    set bias {}
    foreach name [lsort -dictionary [dict get $roles bias]] {
        lappend bias [layout_unit $name [dict get $named $name] [dict get $named $name nf]]
    }
    set split [expr {([llength $bias] + 1) / 2}]
    lappend rows [list nmos [concat [lrange $bias 0 [expr {$split - 1}]] $group \
        [lrange $bias $split end]]]

    # M_B pair between the cascodes, the clamp and M_HTW beside M_CASR,
    # the other hold parts beside M_CASO, and the fingers of the gcr
    # capacitor at the two ends
    set pair [layout_abba [layout_fingers [dict get $named M_BR]] \
        [layout_fingers [dict get $named M_BO]]]
    set capacitor [layout_fingers [dict get $named M_CGR]]
    set half [expr {[llength $capacitor] / 2}]
    set hold {}
    foreach name [lsort -dictionary [dict get $roles hsen]] {
        lappend hold {*}[layout_parts [dict get $named $name]]
    }
    foreach name {M_HC M_HS M_HD} {
        lappend hold {*}[layout_parts [dict get $named $name]]
    }
    foreach name [lsort -dictionary [dict get $roles hin]] {
        lappend hold {*}[layout_parts [dict get $named $name]]
    }
    set row [concat \
        [lrange $capacitor 0 [expr {$half - 1}]] \
        [layout_parts [dict get $named M_CLAMP]] \
        [layout_parts [dict get $named M_HTW]] \
        [layout_parts [dict get $named M_CASR]] \
        [layout_framed $pair [dict get $named M_BR] dummies] \
        [layout_parts [dict get $named M_CASO]] \
        $hold \
        [lrange $capacitor $half end]]
    lappend rows [list nmos $row]

    # Widest row so far sets the limit of the pmos rows
    set limit 0
    foreach row $rows {
        set limit [expr {max($limit, [layout_row_width [lindex $row 1]])}]
    }

    # M_PA in rows of ABBA blocks
    set pa_r [layout_even_parts [dict get $named M_PAR]]
    set pa_o [layout_even_parts [dict get $named M_PAO]]
    set edge [dict get $named M_PAR]
    set blocks [layout_abba $pa_r $pa_o]
    set block_width [layout_row_width [lrange $blocks 0 3]]
    set limit [expr {max($limit, [layout_row_width [layout_framed [lrange $blocks 0 3] $edge none]])}]
    set pa_rows [layout_block_rows $blocks $edge $limit]

    # M_PD row, M_PS pairs outwards from M_PD while they fit
    set ps_r [lmap name [lsort -dictionary [dict get $roles ps]] {
        if {![string match M_PSR* $name]} continue
        set name
    }]
    set ps_o [lmap name [lsort -dictionary [dict get $roles ps]] {
        if {![string match M_PSO* $name]} continue
        set name
    }]
    set ps_r [concat {*}[lmap name $ps_r {layout_parts [dict get $named $name]}]]
    set ps_o [concat {*}[lmap name $ps_o {layout_parts [dict get $named $name]}]]
    if {[llength $ps_r] != [llength $ps_o] || [llength $ps_r] % 2} {
        return -code error -errorcode {RGC LAYOUT} \
            "M_PS needs an even and equal count of parts on each side, not [llength $ps_r] and [llength $ps_o]"
    }
    set edge_ps [dict get $named [lindex [dict get $roles ps] 0]]
    set centre [layout_parts [dict get $named M_PD]]
    while {[llength $ps_r]} {
        lassign $ps_r r1 r2
        lassign $ps_o o1 o2
        set trial [concat [list $o1 $r1] $centre [list $r2 $o2]]
        if {[layout_row_width [layout_framed $trial $edge_ps none]] > $limit + 1e-6} break
        set centre $trial
        set ps_r [lrange $ps_r 2 end]
        set ps_o [lrange $ps_o 2 end]
    }
    set centre [layout_framed $centre $edge_ps dummies]

    # M_PS left over, in ABBA rows of their own
    set ps_rows [layout_block_rows [layout_abba $ps_r $ps_o] $edge_ps $limit]

    set below [expr {([llength $pa_rows] + 1) / 2}]
    foreach row [lrange $pa_rows 0 [expr {$below - 1}]] {
        lappend rows [list pmos [layout_framed $row $edge dummies]]
    }
    lappend rows [list pmos $centre]
    foreach row [lrange $pa_rows $below end] {
        lappend rows [list pmos [layout_framed $row $edge dummies]]
    }
    foreach row $ps_rows {
        lappend rows [list pmos [layout_framed $row $edge_ps dummies]]
    }

    # M_HP and M_HIP at one end of the last pmos row, dummies of their
    # sizes at the other
    set last [lindex $rows end 1]
    set pullup [dict get $named M_HP]
    set inverter [dict get $named M_HIP]
    lset rows end 1 [concat [layout_parts $pullup] [layout_parts $inverter] $last \
        [list [layout_dummy M_DUMMY_[incr dummies] $inverter] \
              [layout_dummy M_DUMMY_[incr dummies] $pullup]]]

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

    # C_GO units, placed clear of every transistor row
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

# Units of each matched group, side by side
proc rgc::layout_groups {plan} {
    variable matched_groups
    set names {}
    foreach row [dict get $plan rows] {
        foreach unit [lindex $row 1] {
            lappend names [lindex $unit 0]
        }
    }
    set list {}
    foreach {group side_a side_b} $matched_groups {
        set entry [list $group]
        foreach side [list $side_a $side_b] {
            set members [lsearch -all -inline -regexp $names "^${side}(_\\d+)?(_\[FP\]\\d+)?\$"]
            if {![llength $members]} {
                return -code error -errorcode {RGC LAYOUT} "matched side $side has no unit"
            }
            lappend entry $side $members
        }
        lappend list $entry
    }
    return $list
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

    lappend body {} "# Matched groups"
    foreach group [layout_groups $plan] {
        lappend body "lay::group $group"
    }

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
    # their own above the pmos area
    lappend body {} "# C_GO plates" "lay::capgrid_wire"

    lappend body {} "# Pins" "lay::supply_pin VSS nmos" "lay::supply_pin VDD pmos"
    lappend body {} "# Output" "lay::match_table match.txt $cell" "select top cell" "gds write $cell.gds"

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
