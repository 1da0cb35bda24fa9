# ------------------------------------------------------------------------
# rules.test
# Own KLayout scripts for LU.b and the wide-line spaces
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set case_dir [file join $build rules_cases]
set designs  {rgc_mirror_10u rgc_mirror_100u}

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq {}} {
        error "prerequisite missing: PYTHON_EXE (a Python with the klayout module)"
    }
    require_tool $::env(PYTHON_EXE)
    return $::env(PYTHON_EXE)
}

proc kit_map {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "prerequisite missing: PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
}

# The case layouts are drawn once, by the first test that needs one
set drawn 0
proc case_file {name} {
    if {!$::drawn} {
        file delete -force $::case_dir
        exec [python] [file join $::cases rules draw_cases.py] $::case_dir
        set ::drawn 1
    }
    return [require_file [file join $::case_dir $name.gds]]
}

# Runs rules/SCRIPT.py and returns {status figures lines stderr}, the
# figures as a dict and the other lines of stdout as a list
proc run_rule {script gds top args} {
    set errors [file join [scratch] stderr.txt]
    set status 0
    if {[catch {exec [python] [file join $::root rules $script.py] $gds $top {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne {CHILDSTATUS}} {
            error "$script.py did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures {}
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line - name value]} {
            dict set figures $name $value
        } elseif {[string trim $line] ne {}} {
            lappend lines $line
        }
    }
    return [list $status $figures $lines [string trim [slurp $errors]]]
}

# Status and the named figures of a script on a case layout
proc case_figures {script name args} {
    lassign [run_rule $script [case_file $name] $name] status figures
    set result [list $status]
    foreach figure $args {
        lappend result [dict get $figures $figure]
    }
    return $result
}

# Status, then violations and least space of each named rule
proc wide_figures {name rules} {
    set figures {}
    foreach rule $rules {
        lappend figures ${rule}_violations ${rule}_least_space_um
    }
    case_figures wide_spacing $name {*}$figures
}

# ---------------------------------------------------------------- LU.b

test rules-1.1 {N+ active 19.9 um from the tie passes, at the drawn distance} -body {
    lassign [case_figures lu_b lu_b_19p9 lu_b_violations lu_b_max_um] status violations distance
    list $status $violations [expr {abs($distance - 19.9) <= 0.005}]
} -result {0 0 1}

test rules-1.2 {N+ active 20.1 um from the tie fails, with the part located} -body {
    lassign [run_rule lu_b [case_file lu_b_20p1] lu_b_20p1] status figures lines
    list $status [dict get $figures lu_b_max_um] [dict get $figures lu_b_violations] $lines
} -result {1 20.100 1 {{LU.b violation: N+ active from (20.000, 0.000) to (20.100, 10.000) um lies farther than 20 um from a substrate tie}}}

test rules-1.3 {the largest of 5 um and 15 um is reported in either order} -body {
    list [case_figures lu_b lu_b_near_first lu_b_max_um] [case_figures lu_b lu_b_far_first lu_b_max_um]
} -result {{0 15.000} {0 15.000}}

test rules-1.4 {the distance to a corner is euclidean} -body {
    lassign [case_figures lu_b lu_b_diagonal lu_b_max_um] status distance
    list $status [expr {abs($distance - hypot(12.0, 12.0)) <= 0.006}]
} -result {0 1}

test rules-1.5 {N+ active inside an n-well is not checked} -body {
    case_figures lu_b lu_b_nwell lu_b_nplus_areas lu_b_max_um lu_b_violations
} -result {0 1 5.000 0}

test rules-1.6 {P+ active inside an n-well is not a substrate tie} -body {
    case_figures lu_b lu_b_tie_in_nwell lu_b_ties lu_b_max_um lu_b_violations
} -result {1 1 25.000 1}

test rules-1.7 {N+ active with no tie at all fails} -body {
    case_figures lu_b lu_b_no_tie lu_b_max_um lu_b_violations
} -result {1 inf 1}

# ---------------------------------------------------------------- Metal1

test rules-2.1 {0.22 um beside a 0.31 um line over 1.1 um passes} -body {
    case_figures wide_spacing m1_e_0p22 m1_e_pairs m1_e_violations m1_e_least_space_um
} -result {0 1 0 0.220}

test rules-2.2 {0.21 um beside a 0.31 um line over 1.1 um fails, with its place} -body {
    lassign [run_rule wide_spacing [case_file m1_e_0p21] m1_e_0p21] status figures lines
    list $status [dict get $figures m1_e_violations] [dict get $figures m1_e_least_space_um] $lines
} -result {1 1 0.210 {{M1.e violation: 0.210 um space over a 1.100 um run beside a line wider than 0.3 um, from (0.310, 1.000) to (0.520, 2.100) um}}}

test rules-2.3 {0.21 um beside a 0.30 um line is not covered} -body {
    case_figures wide_spacing m1_e_not_wide m1_e_pairs m1_e_violations m1_e_least_space_um
} -result {0 0 0 none}

test rules-2.4 {a parallel run of exactly 1 um is not covered} -body {
    case_figures wide_spacing m1_e_run_1um m1_e_pairs m1_e_violations m1_e_least_space_um
} -result {0 0 0 none}

test rules-2.5 {two wide lines too close count once} -body {
    case_figures wide_spacing m1_e_two_wide m1_e_pairs m1_e_violations
} -result {1 1 1}

test rules-2.6 {the least of 0.25 um and 0.30 um is reported in either order} -body {
    list [case_figures wide_spacing m1_e_near_first m1_e_pairs m1_e_least_space_um] \
        [case_figures wide_spacing m1_e_far_first m1_e_pairs m1_e_least_space_um]
} -result {{0 2 0.250} {0 2 0.250}}

test rules-2.7 {a narrow arm of a wide polygon is not wide, a wide one is} -body {
    list [case_figures wide_spacing m1_e_narrow_arm m1_e_violations] \
        [case_figures wide_spacing m1_e_wide_arm m1_e_violations m1_e_least_space_um]
} -result {{0 0} {1 1 0.210}}

# ---------------------------------------------------------------- Metal2 to Metal5

test rules-3.1 {0.24 um beside a 0.40 um line passes on Metal2 to Metal5} -body {
    wide_figures mn_e_0p24 {m2_e m3_e m4_e m5_e}
} -result {0 0 0.240 0 0.240 0 0.240 0 0.240}

test rules-3.2 {0.23 um beside a 0.40 um line fails on Metal2 to Metal5} -body {
    wide_figures mn_e_0p23 {m2_e m3_e m4_e m5_e}
} -result {1 1 0.230 1 0.230 1 0.230 1 0.230}

test rules-3.3 {0.23 um beside a 0.39 um line is not covered} -body {
    wide_figures mn_e_not_wide {m2_e m3_e m4_e m5_e}
} -result {0 0 none 0 none 0 none 0 none}

# ---------------------------------------------------------------- lines over 10 um

test rules-4.1 {0.60 um beside a 10.01 um line over 10.5 um passes} -body {
    wide_figures f_0p60 {m1_f m2_f m3_f m4_f m5_f}
} -result {0 0 0.600 0 0.600 0 0.600 0 0.600 0 0.600}

test rules-4.2 {0.59 um beside a 10.01 um line over 10.5 um fails, the narrow rules pass} -body {
    list [wide_figures f_0p59 {m1_f m2_f m3_f m4_f m5_f}] [wide_figures f_0p59 {m1_e m5_e}]
} -result {{1 1 0.590 1 0.590 1 0.590 1 0.590 1 0.590} {1 0 0.590 0 0.590}}

test rules-4.3 {a 10.00 um line or a run of 10.0 um is not covered} -body {
    list [wide_figures f_not_wide {m1_f m5_f}] [wide_figures f_run_10um {m1_f m5_f}]
} -result {{0 0 none 0 none} {0 0 none 0 none}}

# ---------------------------------------------------------------- TopMetal2

test rules-5.1 {5.0 um beside a 5.01 um line over 50.5 um passes, 4.99 um fails} -body {
    list [wide_figures tm2_5p0 tm2_br] [wide_figures tm2_4p99 tm2_br]
} -result {{0 0 5.000} {1 1 4.990}}

test rules-5.2 {a 5.00 um line, a 50.0 um run and an IND region are not covered} -body {
    list [wide_figures tm2_not_wide tm2_br] [wide_figures tm2_run_50um tm2_br] \
        [wide_figures tm2_in_ind tm2_br]
} -result {{0 0 none} {0 0 none} {0 0 none}}

# ---------------------------------------------------------------- refused inputs

test rules-6.1 {a missing file fails with a message} -body {
    set missing [file join [scratch] none.gds]
    lmap script {lu_b wide_spacing} {
        lassign [run_rule $script $missing none] status - - message
        list $status [string match "*no layout file*none.gds" $message]
    }
} -result {{2 1} {2 1}}

test rules-6.2 {a GDS without the named top cell fails with a message} -body {
    lmap script {lu_b wide_spacing} {
        lassign [run_rule $script [case_file m1_e_0p22] rgc_mirror_10u] status - - message
        list $status [string match "*has no top cell rgc_mirror_10u*" $message]
    }
} -result {{2 1} {2 1}}

test rules-6.3 {a garbled or cut-off file fails with a message} -body {
    set dir [scratch]
    spill [file join $dir garbled.gds] "HEADER 600\nBGNLIB\n"
    set handle [open [case_file lu_b_19p9] rb]
    set bytes [read $handle]
    close $handle
    set handle [open [file join $dir cut.gds] wb]
    puts -nonewline $handle [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $handle
    set result {}
    foreach script {lu_b wide_spacing} {
        foreach name {garbled cut} {
            lassign [run_rule $script [file join $dir $name.gds] lu_b_19p9] status - - message
            lappend result [list $status [string match "*cannot read*$name.gds*" $message]]
        }
    }
    set result
} -result {{2 1} {2 1} {2 1} {2 1}}

test rules-6.4 {a layer missing from the map fails with a message} -body {
    set text [slurp [kit_map]]
    set map [file join [scratch] short.lyp]
    spill $map [string map {<name>pSD.drawing</name> <name>pSD.gone</name>
        <name>Metal3.drawing</name> <name>Metal3.gone</name>} $text]
    lassign [run_rule lu_b [case_file lu_b_19p9] lu_b_19p9 --map $map] lu_status - - lu_message
    lassign [run_rule wide_spacing [case_file m1_e_0p22] m1_e_0p22 --map $map] wide_status - - wide_message
    list $lu_status [string match "*has no layer pSD.drawing" $lu_message] \
        $wide_status [string match "*has no layer Metal3.drawing" $wide_message]
} -result {2 1 2 1}

test rules-6.5 {a call without the top cell fails with the usage} -body {
    set errors [file join [scratch] stderr.txt]
    catch {exec [python] [file join $root rules lu_b.py] [case_file lu_b_19p9] 2> $errors} - options
    list [lindex [dict get $options -errorcode] 2] [string match "*usage: lu_b.py*" [slurp $errors]]
} -result {2 1}

# ---------------------------------------------------------------- the mirrors

test rules-7.1 {both mirrors' layouts pass both scripts} -body {
    set result {}
    foreach design $designs {
        set gds [require_file [file join $build gds $design.gds]]
        foreach script {lu_b wide_spacing} {
            lassign [run_rule $script $gds $design] status figures lines message
            puts "$script on $design (status $status)"
            dict for {name value} $figures {
                puts [format "    %-24s = %s" $name $value]
            }
            foreach line [concat $lines $message] {
                puts "    $line"
            }
            lappend result $status
        }
    }
    set result
} -result {0 0 0 0}

cleanupTests
