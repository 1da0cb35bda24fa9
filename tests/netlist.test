# ------------------------------------------------------------------------
# netlist.test
# xschem netlists of the emitted schematic
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# SPICE value in um
proc micron {value} {
    set scale {u 1.0 e-6 1.0 n 1e-3 e-9 1e-3 m 1e3}
    foreach {suffix factor} $scale {
        set length [string length $suffix]
        if {[string range $value end-[expr {$length - 1}] end] eq $suffix} {
            set number [string range $value 0 end-$length]
            if {[string is double -strict $number]} {
                return [expr {$number * $factor}]
            }
        }
    }
    error "unparsed value '$value'"
}

# Devices of a netlist: name -> {pins model w l ng}
proc netlist_devices {text cell} {
    set inside 0
    set devices {}
    set ports {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line - ports]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {![regexp {^[Xx](\S+)\s+(.*)$} $line - name rest]} {
            error "unparsed netlist line: $line"
        }
        set words [split [regsub -all {\s+} [string trim $rest] " "] " "]
        set params {}
        set nodes {}
        foreach word $words {
            if {[regexp {^(\w+)=(.*)$} $word - key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set pins [lrange $nodes 0 end-1]
        set entry [list pins $pins model $model \
            w [micron [dict get $params w]] l [micron [dict get $params l]]]
        if {[dict exists $params ng]} {
            lappend entry nf [dict get $params ng]
        } else {
            lappend entry nf 1
        }
        if {[dict exists $params m] && [dict get $params m] != 1} {
            error "device $name carries m=[dict get $params m]"
        }
        dict set devices $name $entry
    }
    if {!$inside} {
        error "no subcircuit $cell"
    }
    return [list [string trim $ports] $devices]
}

# Compares a netlist with the device list; returns the differences
proc compare_devices {devices sizes} {
    set problems {}
    set expected [rgc::instances $sizes]
    foreach device $expected {
        set name [dict get $device name]
        if {![dict exists $devices $name]} {
            lappend problems "missing $name"
            continue
        }
        set found [dict get $devices $name]
        foreach key {pins model nf} {
            if {[dict get $found $key] ne [dict get $device $key]} {
                lappend problems "$name $key [dict get $found $key] != [dict get $device $key]"
            }
        }
        foreach key {w l} {
            if {abs([dict get $found $key] - [dict get $device $key]) > 1e-6} {
                lappend problems "$name $key [dict get $found $key] != [dict get $device $key]"
            }
        }
    }
    if {[dict size $devices] != [llength $expected]} {
        lappend problems "[dict size $devices] devices, expected [llength $expected]"
    }
    return $problems
}

proc xschem_netlist {dir cell} {
    require_tool xschem
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    require_file $rc
    file mkdir [file join $::env(HOME) .xschem]
    set here [pwd]
    cd $dir
    set status [catch {
        exec env PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $rc \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $dir --netlist_filename $cell.spice $cell.sch 2>@1
    } output]
    cd $here
    return [slurp [file join $dir $cell.spice]]
}

# ---------------------------------------------------------------- built netlist

test netlist-1.1 {the built netlist matches the sizes} -body {
    set text [slurp [file join $::build netlist rgc_mirror_10u.spice]]
    if {[string match "*IS MISSING*" $text]} {
        error "a device is missing"
    }
    lassign [netlist_devices $text rgc_mirror_10u] ports devices
    set design [rgc::load_design [file join $root designs rgc_mirror_10u.tcl]]
    set sizes [rgc::load_sizes [file join $root designs rgc_mirror_10u sizes.tcl] $design]
    list $ports [compare_devices $devices $sizes]
} -result {{IN OUT VDD VSS} {}}

# ---------------------------------------------------------------- fresh netlist of a case

test netlist-2.1 {xschem reads an emitted case schematic} -body {
    set design_text [slurp [file join $cases emit case_mirror.tcl]]
    set sizes_text  [slurp [file join $cases emit case_sizes.tcl]]
    set dir [case_tree case_mirror $design_text $sizes_text]
    lassign [run_tool $dir emit case_mirror --sizes designs/case_mirror/sizes.tcl] status output message
    if {$status} {
        error "emit failed: $message"
    }
    set text [xschem_netlist [file join $dir build views case_mirror] case_mirror]
    lassign [netlist_devices $text case_mirror] ports devices
    set design [rgc::load_design [file join $dir designs case_mirror.tcl]]
    set sizes [rgc::load_sizes [file join $dir designs case_mirror sizes.tcl] $design]
    list $ports [compare_devices $devices $sizes]
} -result {{IN OUT VDD VSS} {}}

# ---------------------------------------------------------------- the parser itself

test netlist-3.1 {values in um} -body {
    list [micron 26u] [micron 2.6e-6] [micron 150n]
} -result {26.0 2.6 0.15}

test netlist-3.2 {a garbled value fails} -body {
    micron 26q
} -returnCodes error -match glob -result "unparsed value*"

test netlist-3.3 {an unparsed line fails} -body {
    netlist_devices ".subckt c A B\nR1 A B 1k\n.ends\n" c
} -returnCodes error -match glob -result "unparsed netlist line*"

test netlist-3.4 {a device with m=2 fails} -body {
    netlist_devices ".subckt c A B\nXM1 A B A B sg13_lv_nmos w=1u l=1u ng=1 m=2\n.ends\n" c
} -returnCodes error -match glob -result "*carries m=2*"

test netlist-3.5 {a missing subcircuit fails} -body {
    netlist_devices ".subckt other A B\n.ends\n" c
} -returnCodes error -result "no subcircuit c"

cleanupTests
