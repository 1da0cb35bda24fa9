# ------------------------------------------------------------------------
# emit_schematic.tcl
# xschem schematic and symbol of the mirror
# ------------------------------------------------------------------------

namespace eval rgc {
    variable xschem_version {xschem version=3.4.7 file_version=1.2}

    # symbol and pin offsets of the kit symbols, in xschem units
    variable kit_symbols {
        sg13_lv_nmos {sg13g2_pr/sg13_lv_nmos.sym {d {20 -30} g {-20 0} s {20 30}  b {20 0}}}
        sg13_lv_pmos {sg13g2_pr/sg13_lv_pmos.sym {d {20 30}  g {-20 0} s {20 -30} b {20 0}}}
        cap_cmim     {sg13g2_pr/cap_cmim.sym     {plus {0 -30} minus {0 30}}}
    }

    # rows of the drawing, top to bottom
    variable schematic_rows {pd pa ps cas b os cos cgo ref bias clamp hsen htw hp hin hip hc hs hd cgr}

    variable cell_pins {
        IN  {devices/ipin.sym  in}
        OUT {devices/opin.sym  out}
        VDD {devices/iopin.sym inout}
        VSS {devices/iopin.sym inout}
    }
}

# Text inside xschem braces
proc rgc::xschem_quote {text} {
    return [string map {\\ \\\\ \{ \\\{ \} \\\}} $text]
}

proc rgc::xschem_header {design file} {
    variable xschem_version
    set text "v \{$xschem_version\n"
    foreach line [banner_lines $design xschem/$file] {
        append text "* [xschem_quote $line]\n"
    }
    append text "\}\n"
    return $text
}

proc rgc::um {value} {
    return [format %g $value]u
}

# ------------------------------------------------------------------------
# Schematic

proc rgc::emit_schematic {design sizes dir} {
    set name [dict get $design name]
    write_file [file join $dir $name.sch] [schematic_text $design $sizes]
    write_file [file join $dir $name.sym] [symbol_text $design]
    return [list $name.sch $name.sym]
}

proc rgc::schematic_text {design sizes} {
    variable schematic_rows
    variable cell_pins

    set name [dict get $design name]
    set text [xschem_header $design $name.sch]
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"

    # xschem saves wires ahead of instances, so the same order is kept here
    set wires {}
    set symbols {}

    # cell pins
    set y 0
    dict for {pin entry} $cell_pins {
        set symbol [lindex $entry 0]
        append symbols "C {$symbol} -300 $y 0 0 {name=p_[string tolower $pin] lab=$pin}\n"
        incr y 40
    }

    # devices, one row a role
    set pitch_x 320
    set pitch_y 220
    set rows {}
    foreach device [instances $sizes] {
        dict lappend rows [dict get $device role] $device
    }
    foreach role [dict keys $rows] {
        if {$role ni $schematic_rows} {
            fail "schematic has no row for role '$role'"
        }
    }

    set y 0
    foreach role $schematic_rows {
        if {![dict exists $rows $role]} continue
        set x 0
        foreach device [dict get $rows $role] {
            lassign [device_text $device $x $y] device_wires device_symbols
            append wires $device_wires
            append symbols $device_symbols
            incr x $pitch_x
        }
        incr y $pitch_y
    }
    return $text$wires$symbols
}

# One kit device with a short stub and a net label on every terminal,
# returned as its wires and its symbols
proc rgc::device_text {device x y} {
    variable kit_symbols

    set model [dict get $device model]
    if {![dict exists $kit_symbols $model]} {
        fail "no schematic symbol for model '$model'"
    }
    lassign [dict get $kit_symbols $model] symbol offsets

    set properties "name=[dict get $device name]\n"
    append properties "model=$model\n"
    append properties "w=[um [dict get $device w]]\n"
    append properties "l=[um [dict get $device l]]\n"
    if {$model ne {cap_cmim}} {
        append properties "ng=[dict get $device nf]\n"
    }
    append properties "m=1\n"
    append properties "spiceprefix=X\n"
    set symbols "C {$symbol} $x $y 0 0 {$properties}\n"
    set wires {}

    foreach terminal [dict keys $offsets] net [dict get $device pins] {
        lassign [dict get $offsets $terminal] dx dy
        set pin_x [expr {$x + $dx}]
        set pin_y [expr {$y + $dy}]

        # Bulk labels sit right of the size text of the symbol
        if {$terminal eq {g}} {
            set end_x [expr {$pin_x - 20}]
            set end_y $pin_y
            set flip 0
        } elseif {$terminal eq {b}} {
            set end_x [expr {$pin_x + 80}]
            set end_y $pin_y
            set flip 1
        } else {
            set end_x $pin_x
            set end_y [expr {$pin_y + ($dy < 0 ? -20 : 20)}]
            set flip 1
        }
        set ends [lsort -integer -index 0 [lsort -integer -index 1 \
            [list [list $pin_x $pin_y] [list $end_x $end_y]]]]
        append wires "N [join [concat {*}$ends]] {lab=$net}\n"
        append symbols "C {devices/lab_pin.sym} $end_x $end_y 0 $flip {name=l_[string tolower [dict get $device name]]_$terminal lab=$net}\n"
    }
    return [list $wires $symbols]
}

# ------------------------------------------------------------------------
# Symbol

proc rgc::symbol_text {design} {
    variable cell_pins

    set name [dict get $design name]
    set text [xschem_header $design $name.sym]
    append text "G {}\n"
    append text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"

    # body and pin stubs
    foreach {x1 y1 x2 y2} {
        -60 -60  60 -60
         60 -60  60  60
        -60  60  60  60
        -60 -60 -60  60
        -80 -20 -60 -20
         60 -20  80 -20
          0 -80   0 -60
          0  60   0  80
    } {
        append text "L 4 $x1 $y1 $x2 $y2 {}\n"
    }
    set places {IN {-80 -20} OUT {80 -20} VDD {0 -80} VSS {0 80}}
    dict for {pin entry} $cell_pins {
        lassign [dict get $places $pin] x y
        set direction [lindex $entry 1]
        set x1 [expr {$x - 2.5}]
        set y1 [expr {$y - 2.5}]
        set x2 [expr {$x + 2.5}]
        set y2 [expr {$y + 2.5}]
        append text "B 5 $x1 $y1 $x2 $y2 {name=$pin dir=$direction}\n"
    }

    # pin names and labels
    append text "T {IN} -55 -26.25 0 0 0.2 0.2 {}\n"
    append text "T {OUT} 55 -26.25 0 1 0.2 0.2 {}\n"
    append text "T {VDD} -10 -55 0 0 0.2 0.2 {}\n"
    append text "T {VSS} -10 42.5 0 0 0.2 0.2 {}\n"
    append text "T {@symname} -55 10 0 0 0.2 0.2 {}\n"
    append text "T {@name} 65 -75 0 0 0.2 0.2 {}\n"
    return $text
}
