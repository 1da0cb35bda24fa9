# ------------------------------------------------------------------------
# check.test
# Prediction check on stand-in cells and the extracted mirror
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set standins    [file join $cases check]
set design_text [slurp [file join $standins case_check.tcl]]
set sizes_text  [slurp [file join $standins case_sizes.tcl]]

# The kit's .spiceinit finds its OSDI models through PDK
set env(PDK) ihp-sg13g2

proc spiceinit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "prerequisite missing: PDK_ROOT is not set"
    }
    return [require_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
}

proc test_header {vgate} {
    return "* tt\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param vgate=$vgate\n"
}

# Runs rgcsize check in a scratch tree, with copies of the header and the
# netlist, and returns {status stdout stderr}.
# SETTINGS may hold corner, header (text), netlist (path), sizes (text),
# sizes_path, design (name), design_text, unset (names of variables) and
# override (variables and values).
proc run_check {settings} {
    require_tool ngspice
    spiceinit
    set options [dict merge [dict create \
        corner tt header [test_header 0.31] \
        netlist [file join $::standins two_fingers.sp] \
        sizes $::sizes_text design case_check design_text $::design_text \
        unset {} override {}] $settings]

    set name [dict get $options design]
    set dir  [case_tree $name [dict get $options design_text] [dict get $options sizes]]
    file mkdir [file join $dir run]
    spill [file join $dir header.spice] [dict get $options header]
    set netlist [dict get $options netlist]
    if {[file exists $netlist]} {
        file copy $netlist [file join $dir cells.spice]
    }

    set variables [dict create \
        SIGNOFF_CORNER  [dict get $options corner] \
        SIGNOFF_DIR     [file join $dir run] \
        SIGNOFF_HEADER  [file join $dir header.spice] \
        SIGNOFF_NETLIST [file join $dir cells.spice]]
    set variables [dict merge $variables [dict get $options override]]
    foreach variable [dict get $options unset] {
        dict unset variables $variable
    }
    set sizes_path designs/$name/sizes.tcl
    if {[dict exists $options sizes_path]} {
        set sizes_path [dict get $options sizes_path]
    }

    dict for {variable value} $variables {
        set ::env($variable) $value
    }
    try {
        return [run_tool $dir check $name --sizes $sizes_path]
    } finally {
        foreach variable [dict keys $variables] {
            unset ::env($variable)
        }
    }
}

proc figures {output} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# Printed figures that miss their hand values
proc misses {result expected} {
    lassign $result status output message
    if {$status != 0} {
        return [list "exit $status: $message"]
    }
    set figures [figures $output]
    set wrong {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend wrong "$name not printed"
            continue
        }
        set printed [dict get $figures $name]
        if {![regexp {^\d+\.\d{3,}$} $printed] || abs($printed - $value) > $tolerance} {
            lappend wrong "$name = $printed, hand value $value"
        }
    }
    return $wrong
}

# Status, whether the message matches PATTERN, and any figure line
proc failure {result pattern} {
    lassign $result status output message
    set figure [regexp -line {^\s*\w+\s*=\s*[-+.0-9]} "$output\n$message"]
    return [list $status [string match $pattern $message] $figure]
}

# vth of the stand-in fingers, from a deck of their own at the bias the
# stand-ins set (drain 120 mV, source and bulk at 0)
proc reference_vth {} {
    require_tool ngspice
    set dir [scratch]
    file copy [spiceinit] [file join $dir .spiceinit]
    spill [file join $dir vth.sp] [join {
        {vth of the stand-in fingers}
        {.lib cornerMOSlv.lib mos_tt}
        {.temp 27}
        {vx     x  0  0.12}
        {vg     g  0  0.3}
        {xlong  x  g  0  0  sg13_lv_nmos w=6.5u l=6u}
        {xshort x  g  0  0  sg13_lv_nmos w=6.5u l=0.5u}
        {.control}
        {set num_threads=1}
        {set numdgt=10}
        {op}
        {print @n.xlong.nsg13_lv_nmos[vth] @n.xshort.nsg13_lv_nmos[vth]}
        {.endc}
        {.end}
    } \n]\n
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b vth.sp 2>@1} output]
    cd $here
    if {$status || [regexp -nocase {error} $output]} {
        error "reference vth run failed: $output"
    }
    set result {}
    foreach finger {long short} {
        if {![regexp -line "^@n\\.x$finger\\.nsg13_lv_nmos\\\[vth\\\] = (\\S+)$" $output - value]} {
            error "reference vth run printed no vth of $finger"
        }
        dict set result $finger $value
    }
    return $result
}

# ---------------------------------------------------------------- figures just past each limit

# V_OS is 170 mV and V_DS(REF) 120 mV in every stand-in.
#   no.   vos_mv   vds_ref_mv   vos_error   vds_ref_error
set runs {
    1.1   155.0    135.0        15.000      15.000
    1.2   185.0    105.0        15.000      15.000
    1.3   154.9    135.1        15.100      15.100
    1.4   185.1    104.9        15.100      15.100
}
foreach {number vos vds vos_error vds_error} $runs {
    test check-$number "V_OS predicted $vos mV, V_DS(REF) $vds mV" -body {
        set sizes [set_key $sizes_text {predictions tt} \
            [list vos_mv $vos vds_ref_mv $vds vdsat_ref_mv 118.0]]
        misses [run_check [list sizes $sizes]] \
            [list vos_error_mv $vos_error 0.005 vds_ref_error_mv $vds_error 0.005]
    } -result {}
}

test check-1.5 {simulated and predicted values are printed side by side} -body {
    set sizes [set_key $sizes_text {predictions tt} {vos_mv 155.0 vds_ref_mv 135.0 vdsat_ref_mv 118.0}]
    lassign [run_check [list sizes $sizes]] status output
    list $status \
        [regexp -line {^V_OS \(mV\)\s+170\.000\s+155\.000$} $output] \
        [regexp -line {^V_DS\(REF\) \(mV\)\s+120\.000\s+135\.000$} $output] \
        [regexp -line {^V_DSAT\(REF\) \(mV\)\s+\d+\.\d{3}\s+118\.000\s} $output]
} -result {0 1 1 1}

# The gate source of two_fingers.sp sets V(IN) against the reference vth,
# which does not move with V_GS, so the tracking error is known.
#   no.   x above V_DSAT by (mV)   tracking
set runs {
    2.1    25.0                    25.000
    2.2    25.1                    25.100
    2.3   -25.0                    25.000
    2.4   -25.1                    25.100
}
foreach {number offset tracking} $runs {
    test check-$number "V(x) $offset mV from V_DSAT(REF)" -body {
        set vth [dict get [reference_vth] long]
        set vgate [format %.10f [expr {0.12 + $vth - $offset / 1e3}]]
        misses [run_check [list header [test_header $vgate]]] \
            [list vdsat_tracking_mv $tracking 0.005]
    } -result {}
}

# ---------------------------------------------------------------- fingers of M_REF

# At V(IN) = 310 mV the 6 um finger is within 6 mV and the 0.5 um finger
# some 75 mV away.
foreach {number order} {3.1 long_first 3.2 short_first} {
    test check-$number "unequal fingers, $order" -body {
        set vth [reference_vth]
        set worst 0
        foreach finger {long short} {
            set gap [expr {abs(120.0 - (310.0 - 1e3 * [dict get $vth $finger]))}]
            set worst [expr {max($worst, $gap)}]
        }
        misses [run_check [list netlist [file join $standins unequal_$order.sp]]] \
            [list vdsat_tracking_mv $worst 0.005]
    } -result {}
}

test check-3.3 {the swapped finger is found, the decoys are not} -body {
    lassign [run_check {}] status output
    list $status [regexp -line {^case_check at tt, M_REF devices: xref_a, xref_b$} $output]
} -result {0 1}

test check-3.4 {decoys on IN leave the tracking of the 6 um fingers} -body {
    set vth [dict get [reference_vth] long]
    misses [run_check {}] [list vdsat_tracking_mv [expr {abs(120.0 - (310.0 - 1e3 * $vth))}] 0.005]
} -result {}

# ---------------------------------------------------------------- failures

test check-4.1 {no SIGNOFF_CORNER} -body {
    failure [run_check {unset SIGNOFF_CORNER}] "*SIGNOFF_CORNER is not set*"
} -result {1 1 0}

test check-4.2 {a corner without a prediction} -body {
    failure [run_check {corner ss_hot}] "*holds no prediction for corner ss_hot*"
} -result {1 1 0}

test check-4.3 {a missing sizes file} -body {
    failure [run_check {sizes_path designs/case_check/none.tcl}] "*sizes file designs/case_check/none.tcl does not exist*"
} -result {1 1 0}

test check-4.4 {a garbled sizes file} -body {
    failure [run_check [list sizes [slurp [file join $standins garbled_sizes.tcl]]]] "*is garbled*"
} -result {1 1 0}

test check-4.5 {a missing netlist} -body {
    failure [run_check [list netlist [file join $standins none.sp]]] "*SIGNOFF_NETLIST names *cells.spice, which does not exist*"
} -result {1 1 0}

test check-4.6 {a netlist without M_REF} -body {
    failure [run_check [list netlist [file join $standins no_ref.sp]]] "*holds no M_REF*"
} -result {1 1 0}

test check-4.7 {a netlist without the net gbr} -body {
    failure [run_check [list netlist [file join $standins no_gbr.sp]]] "*has no net gbr*"
} -result {1 1 0}

test check-4.8 {a netlist with an unknown model} -body {
    failure [run_check [list netlist [file join $standins unknown_model.sp]]] "*ngspice exited with status 1: Error: unknown subckt*"
} -result {1 1 0}

test check-4.9 {a netlist of another cell} -body {
    failure [run_check [list \
        design other_check design_text [set_key $design_text name other_check] \
        sizes [set_key $sizes_text design other_check]]] "*subcircuit other_check is not in*"
} -result {1 1 0}

test check-4.10 {no SIGNOFF_DIR} -body {
    failure [run_check {unset SIGNOFF_DIR}] "*SIGNOFF_DIR is not set*"
} -result {1 1 0}

test check-4.11 {a missing header} -body {
    failure [run_check {override {SIGNOFF_HEADER none.spice}}] "*SIGNOFF_HEADER names *none.spice, which does not exist*"
} -result {1 1 0}

test check-4.12 {an ngspice error with exit status 0} -body {
    failure [run_check [list netlist [file join $standins hidden_ref.sp]]] \
        "*ngspice reports an error: Error: no such device or model name n.xdut.xref_b.*"
} -result {1 1 0}

# ---------------------------------------------------------------- extracted mirror

# The prediction is the tt row of doc/hand_sizing.rst, rounded to 0.1 mV
# and taken on the schematic, so tracking is held to 0.1 mV.
# The mirror as built, with the prediction that rgcsize size wrote for it
proc mirror_run {netlist} {
    set header [file join $::build signoff rgc_mirror_10u spec predict tt header.spice]
    return [run_check [list \
        design rgc_mirror_10u \
        design_text [slurp [file join $::root designs rgc_mirror_10u.tcl]] \
        sizes [slurp [file join $::build views rgc_mirror_10u sizes.tcl]] \
        header [slurp $header] \
        netlist [require_file $netlist]]]
}

# Errors under 1 mV, and a tracking figure within 1 mV of the predicted
# V_DS(REF) - V_DSAT(REF)
proc mirror_figures {} {
    set sizes [rgc::read_dict_file [file join $::build views rgc_mirror_10u sizes.tcl] sizes]
    set point [rgc::prediction $sizes tt]
    set tracking [expr {abs([dict get $point vds_ref_mv] - [dict get $point vdsat_ref_mv])}]
    return [list vos_error_mv 0.5 0.5 vds_ref_error_mv 0.5 0.5 vdsat_tracking_mv $tracking 1.0]
}

# V_DS(REF) that the op testbench of the same sign-off run measured at tt,
# the second simulation of the stage's own operating point
proc op_vds_ref {} {
    set path [file join $::build signoff rgc_mirror_10u spec values.csv]
    set values [read_values $path]
    if {![dict exists $values vds_ref tt]} {
        error "no vds_ref at tt in $path"
    }
    return [dict get $values vds_ref tt]
}

proc stage_vds_ref {output} {
    if {![regexp -line {^V_DS\(REF\) \(mV\)\s+(\S+)\s+\S+$} $output - value]} {
        error "the stage printed no simulated V_DS(REF)"
    }
    return $value
}

test check-5.1 {extracted rgc_mirror_10u against its prediction and the op testbench} -body {
    set result [mirror_run [file join $build signoff rgc_mirror_10u spec predict tt cells.spice]]
    list [misses $result [mirror_figures]] \
        [regexp -line {M_REF devices: (x\d+, ){3}x\d+$} [lindex $result 1]] \
        [expr {abs([stage_vds_ref [lindex $result 1]] - [op_vds_ref]) < 0.05}]
} -result {{} 1 1}

test check-5.2 {xschem netlist of rgc_mirror_10u, M_REF as one ng=4 device} -body {
    set result [mirror_run [file join $build netlist rgc_mirror_10u.spice]]
    list [misses $result [mirror_figures]] \
        [regexp -line {M_REF devices: xm_ref$} [lindex $result 1]]
} -result {{} 1}

cleanupTests
