# ------------------------------------------------------------------------
# check.tcl
# Predictions checked against an ngspice operating point
# ------------------------------------------------------------------------

namespace eval rgc {
    variable check_model  sg13_lv_nmos
    variable check_ports  {in out vdd vss}
    variable check_nets   {x gbr}
}

# ------------------------------------------------------------------------
# Stage

proc rgc::stage_check {design_path sizes_path} {
    set corner  [signoff_variable SIGNOFF_CORNER]
    set dir     [signoff_path SIGNOFF_DIR folder]
    set header  [signoff_path SIGNOFF_HEADER file]
    set netlist [signoff_path SIGNOFF_NETLIST file]

    set design [load_design $design_path]
    set sizes  [load_sizes $sizes_path $design]
    set point  [prediction $sizes $corner "sizes file $sizes_path"]

    set name [dict get $design name]
    set body [cell_body [spice_lines $netlist] $name $netlist]
    set refs [find_ref $body "subcircuit $name of $netlist"]

    set values [run_check $dir $design $corner $header $netlist $refs]
    report $name $corner $point $refs $values
}

# ------------------------------------------------------------------------
# Environment of the bench

proc rgc::signoff_variable {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq {}} {
        fail "$variable is not set (the check runs as the predict bench of signoff)"
    }
    return $::env($variable)
}

proc rgc::signoff_path {variable kind} {
    set path [file normalize [signoff_variable $variable]]
    if {$kind eq {folder}} {
        if {![file isdirectory $path]} {
            fail "$variable names $path, which is not a folder"
        }
    } elseif {![file isfile $path]} {
        fail "$variable names $path, which does not exist"
    }
    return $path
}

# ------------------------------------------------------------------------
# Netlist

# Lower-case lines of a SPICE file, comments dropped and '+' lines joined
proc rgc::spice_lines {path} {
    set handle [open $path r]
    set text [string tolower [read $handle]]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq {*}} continue
        regsub {\s[;$].*$} $line {} line
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq {+}} {
            if {[llength $lines] == 0} {
                fail "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Element lines of subcircuit NAME, as word lists, without nested ones
proc rgc::cell_body {lines name path} {
    variable check_ports

    set depth 0
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [lindex $words 0]
        if {$head eq {.subckt}} {
            incr depth
            if {$depth == 1 && [lindex $words 1] eq $name} {
                set inside 1
                set ports [positional $words 2]
                if {$ports ne $check_ports} {
                    fail "subcircuit $name of $path has the ports '$ports', not '$check_ports'"
                }
            }
            continue
        }
        if {$head eq {.ends}} {
            incr depth -1
            if {$inside && $depth == 0} {
                return $body
            }
            continue
        }
        if {$inside && $depth == 1 && [string index $head 0] ne {.}} {
            lappend body $words
        }
    }
    if {$inside} {
        fail "subcircuit $name of $path has no .ends"
    }
    fail "subcircuit $name is not in $path"
}

# Words from FIRST up to the parameters
proc rgc::positional {words first} {
    set list {}
    foreach word [lrange $words $first end] {
        if {[string first = $word] >= 0 || $word eq {params:}} break
        lappend list $word
    }
    return $list
}

# Nets of an element line; a subcircuit call ends with its model name
proc rgc::element_nets {words} {
    switch -- [string index [lindex $words 0] 0] {
        x       { return [lrange [positional $words 1] 0 end-1] }
        m - t   { return [lrange $words 1 4] }
        e - g {
            if {[regexp {^(value|vol|cur|poly|table)} [lindex $words 3]]} {
                return [lrange $words 1 2]
            }
            return [lrange $words 1 4]
        }
        q - j - z { return [lrange $words 1 3] }
        k       { return {} }
        default { return [lrange $words 1 2] }
    }
}

proc rgc::element_model {words} {
    if {[string index [lindex $words 0] 0] ne {x}} {
        return {}
    }
    return [lindex [positional $words 1] end]
}

# M_REF is found by its terminals, because Magic renames the devices, puts
# one finger in each and may swap drain and source.
proc rgc::find_ref {body where} {
    variable check_model
    variable check_nets

    set nets {}
    foreach words $body {
        foreach net [element_nets $words] {
            dict set nets $net 1
        }
    }
    foreach net $check_nets {
        if {![dict exists $nets $net]} {
            fail "$where has no net $net"
        }
    }

    set refs {}
    foreach words $body {
        if {[element_model $words] ne $check_model} continue
        set pins [element_nets $words]
        if {[llength $pins] != 4} continue
        lassign $pins drain gate source
        if {$gate eq {in} && [lsort [list $drain $source]] eq {vss x}} {
            lappend refs [lindex $words 0]
        }
    }
    if {[llength $refs] == 0} {
        fail "$where holds no M_REF (no $check_model with gate IN between x and VSS)"
    }
    return $refs
}

# ------------------------------------------------------------------------
# Operating point

proc rgc::check_deck {design corner header netlist refs} {
    variable bench_vout
    set name [dict get $design name]

    set text "$name prediction check at $corner\n"
    append text ".include \"$header\"\n"
    append text ".include \"$netlist\"\n\n"
    append text "vdd   vdd 0   {vdd}\n"
    append text "iref  vdd in  [micro [dict get $design i_ref_ua]]\n"
    append text "vout  out 0   $bench_vout\n"
    append text "xdut  in out vdd 0 $name\n\n"
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "set numdgt=10\n"
    append text "op\n"
    append text "print v(xdut.x) v(xdut.gbr) v(in)\n"
    foreach ref $refs {
        append text "print [vth_vector $ref]\n"
    }
    append text ".endc\n\n.end\n"
    return $text
}

proc rgc::vth_vector {ref} {
    variable check_model
    return "@n.xdut.$ref.n$check_model\[vth\]"
}

# PSP reports the operating point with drain and source in the order of
# the bias, so a finger with swapped terminals gives the same vth, vds and
# ids as one drawn the other way. ngspice showed this for sg13_lv_nmos at
# mos_tt, mos_ss (125 C), mos_ff (-40 C) and mos_sf, so vth is read as is.
proc rgc::run_check {dir design corner header netlist refs} {
    set kit [dict get $design kit]
    if {[auto_execok ngspice] eq {}} {
        fail "ngspice is not on the PATH"
    }

    spice_folder $dir
    write_file [file join $dir check.sp] [check_deck $design $corner $header $netlist $refs]

    # The kit's .spiceinit finds its OSDI models through PDK, which may
    # name another kit in the caller's shell
    set ::env(PDK) $kit
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b check.sp 2>@1} output options]
    cd $here
    set log [file join $dir check.log]
    write_file $log $output\n

    set cause {}
    if {[regexp -nocase -line {^.*\merror\M.*$} $output line]} {
        set cause ": [string trim $line]"
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne {CHILDSTATUS}} {
            fail "ngspice did not run: $output"
        }
        fail "ngspice exited with status [lindex $code 2]$cause (see $log)"
    }
    if {$cause ne {}} {
        fail "ngspice reports an error$cause (see $log)"
    }

    set printed {}
    foreach {- vector value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set printed $vector $value
    }
    set values {}
    foreach {key vector} {x v(xdut.x) gbr v(xdut.gbr) in v(in)} {
        dict set values $key [printed_value $printed $vector $log]
    }
    foreach ref $refs {
        dict set values vth $ref [printed_value $printed [vth_vector $ref] $log]
    }
    return $values
}

proc rgc::printed_value {printed vector log} {
    if {![dict exists $printed $vector]} {
        fail "ngspice printed no $vector (see $log)"
    }
    set value [dict get $printed $vector]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        fail "ngspice printed $vector as '$value', which is not a number (see $log)"
    }
    return $value
}

# ------------------------------------------------------------------------
# Report

proc rgc::report {name corner point refs values} {
    set x   [expr {1e3 * [dict get $values x]}]
    set vos [expr {1e3 * ([dict get $values gbr] - [dict get $values x])}]

    # worst finger of M_REF
    set tracking -1
    foreach ref $refs {
        set vth   [dict get $values vth $ref]
        set vdsat [expr {1e3 * ([dict get $values in] - $vth)}]
        set gap   [expr {abs($x - $vdsat)}]
        if {$gap > $tracking} {
            set tracking    $gap
            set worst       $ref
            set worst_vdsat $vdsat
        }
    }

    set vos_error [expr {abs($vos - [dict get $point vos_mv])}]
    set vds_error [expr {abs($x - [dict get $point vds_ref_mv])}]

    puts "$name at $corner, M_REF devices: [join $refs {, }]"
    puts [format {%-18s %11s %11s} {} simulated predicted]
    puts [format {%-18s %11.3f %11.3f} {V_OS (mV)} $vos [dict get $point vos_mv]]
    puts [format {%-18s %11.3f %11.3f} {V_DS(REF) (mV)} $x [dict get $point vds_ref_mv]]
    puts [format {%-18s %11.3f %11.3f   worst device %s} {V_DSAT(REF) (mV)} \
        $worst_vdsat [dict get $point vdsat_ref_mv] $worst]
    puts [format {vos_error_mv = %.3f} $vos_error]
    puts [format {vds_ref_error_mv = %.3f} $vds_error]
    puts [format {vdsat_tracking_mv = %.3f} $tracking]
}
