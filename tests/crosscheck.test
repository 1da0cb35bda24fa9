# ------------------------------------------------------------------------
# crosscheck.test
# Predictions of rgcsize against the sign-off simulations
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set design_name rgc_mirror_10u
set sizes_path  [file join $build views $design_name sizes.tcl]
set values_path [file join $build signoff $design_name spec values.csv]

# Rows of spec/values.csv as row -> where -> value. The mismatch row is
# keyed by its corner alone.
proc read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne {row,where,value,unit,netlist}} {
        error "values file $path has the header '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([a-z_]+),("[^"]*"|[^,]*),([^,]+),([^,]*),([a-z]+)$} $line - row where value]} {
            error "values file $path has a garbled line: $line"
        }
        if {![string is double -strict $value]} {
            error "values file $path has a value that is not a number: $line"
        }
        set where [lindex [split [string trim $where \"] ,] 0]
        dict set values $row $where $value
    }
    return $values
}

# The sign-off run must be newer than the sizes it judged
proc fresh {} {
    if {[file mtime [require_file $::values_path]] < [file mtime [require_file $::sizes_path]]} {
        error "values of $::values_path are older than $::sizes_path (run make)"
    }
    return [list [rgc::read_dict_file $::sizes_path sizes] [read_values $::values_path]]
}

proc compare {row key tolerance kind} {
    lassign [fresh] sizes values
    set corners [dict keys [dict get $values $row]]
    if {$corners eq {}} {
        error "no $row figures"
    }
    set off {}
    foreach corner $corners {
        set predicted [dict get [rgc::prediction $sizes $corner] $key]
        set simulated [dict get $values $row $corner]
        set error [expr {$kind eq {relative} ? abs($predicted / $simulated - 1) : abs($predicted - $simulated)}]
        if {$error > $tolerance} {
            lappend off [format "%s: predicted %.4g, simulated %.4g" $corner $predicted $simulated]
        }
    }
    return $off
}

# ---------------------------------------------------------------- reader

test crosscheck-1.1 {a garbled values file fails} -body {
    set path [file join [scratch] values.csv]
    spill $path "row,where,value,unit,netlist\nsupply,tt,14.4\n"
    read_values $path
} -returnCodes error -match glob -result "*garbled line*"

test crosscheck-1.4 {a value that is not a number fails} -body {
    set path [file join [scratch] values.csv]
    spill $path "row,where,value,unit,netlist\nsupply,tt,fourteen,uA,layout\n"
    read_values $path
} -returnCodes error -match glob -result "*not a number*"

test crosscheck-1.2 {a values file with another header fails} -body {
    set path [file join [scratch] values.csv]
    spill $path "name,value\n"
    read_values $path
} -returnCodes error -match glob -result "*has the header*"

test crosscheck-1.3 {the mismatch row is read by its corner} -body {
    set path [file join [scratch] values.csv]
    spill $path "row,where,value,unit,netlist\nmismatch,\"tt, sigma of 30 samples\",0.70,%,layout\n"
    read_values $path
} -result {mismatch {tt 0.70}}

# ---------------------------------------------------------------- predictions against simulation

# The supply current of the Newton solve against the op testbench on the
# extracted netlist, within 2 % at every corner
test crosscheck-2.1 {predicted supply current within 2 %} -body {
    compare supply idd_ua 0.02 relative
} -result {}

# V_DS(REF) against the op testbench, within the 5 mV prediction target
test crosscheck-2.2 {predicted V_DS(REF) within 5 mV} -body {
    compare vds_ref vds_ref_mv 5.0 absolute
} -result {}

# R_OUT from the g_m and r_ds of the solved point against the ac
# testbench. 25 % catches a factor of 2 and a lost loop gain, which would
# divide it by about 50.
test crosscheck-2.3 {predicted output resistance within 25 %} -body {
    compare rout rout_mohm 0.25 relative
} -result {}

# The sigma estimate at tt against the 30-sample Monte Carlo of signoff.
# A 30-sample sigma has a relative spread of 13 %, so 30 % holds two of
# those and still catches a factor of 2.
test crosscheck-2.4 {sigma estimate within 30 % of the Monte Carlo} -body {
    compare mismatch sigma_pct 0.30 relative
} -result {}

cleanupTests
