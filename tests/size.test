# ------------------------------------------------------------------------
# size.test
# The size stage on built tables
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

set tables [file join $build tables]
set window_text [slurp [file join $cases size window_mirror.tcl]]
set paper_text  [slurp [file join $root designs rgc_mirror_10u.tcl]]

# A scratch tree with one design file; returns the folder
proc design_tree {name text} {
    set dir [scratch]
    spill [file join $dir designs $name.tcl] $text
    return $dir
}

proc size_case {name text {table_dir {}}} {
    if {$table_dir eq {}} {
        set table_dir [require_file [file join $::tables stamp]]
        set table_dir [file dirname $table_dir]
    }
    require_tool ngspice
    set dir [design_tree $name $text]
    set result [run_tool $dir size $name --tables $table_dir]
    lappend result [file exists [file join $dir build views $name sizes.tcl]] $dir
    return $result
}

# ---------------------------------------------------------------- misses are flagged and written

# With the window narrowed to 60 mV to 150 mV, the hot corners, near
# 145 mV, lie past its 130 mV edge with the margin.
set window_run {}
proc window_run {} {
    if {$::window_run eq {}} {
        set ::window_run [size_case window_mirror $::window_text]
    }
    return $::window_run
}

test size-1.1 {a design predicted outside its window is flagged and still written} -body {
    lassign [window_run] status output message written dir
    set sizes [rgc::read_dict_file [file join $dir build views window_mirror sizes.tcl] sizes]
    set flagged {}
    foreach miss [dict get $sizes misses] {
        if {[lindex $miss 0] eq {vds_ref}} {
            lappend flagged [lindex $miss 1]
        }
    }
    list $status $written [lsort $flagged] \
        [string match "*predicted miss: vds_ref at ss_hot*" $output]
} -result {0 1 {ff_hot ss_hot} 1}

test size-1.2 {the written sizes load and hold a prediction of every corner} -body {
    lassign [window_run] status output message written dir
    set design [rgc::load_design [file join $dir designs window_mirror.tcl]]
    set sizes [rgc::load_sizes [file join $dir build views window_mirror sizes.tcl] $design]
    set found {}
    foreach corner [dict get $design corners] {
        lappend found [expr {[dict get [rgc::prediction $sizes $corner] vds_ref_mv] > 0}]
    }
    set found
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- bad input writes nothing

proc refused {name text pattern {table_dir {}}} {
    lassign [size_case $name $text $table_dir] status output message written
    if {$status != 1} {
        return "exit status $status"
    }
    if {$written} {
        return "a sizes file was written"
    }
    if {![string match $pattern $message]} {
        return "message: $message"
    }
    return refused
}

test size-2.1 {a design without I_AUX is refused} -body {
    refused rgc_mirror_10u [drop_key $paper_text i_aux_ua] "*has no key 'i_aux_ua'*"
} -result refused

test size-2.2 {a design for nokit is refused} -body {
    refused rgc_mirror_10u [set_key $paper_text kit nokit] "*kit 'nokit', which is not supported*"
} -result refused

test size-2.3 {an unknown corner is refused} -body {
    refused rgc_mirror_10u [set_key $paper_text corners {tt nn_hot}] "*unknown corner 'nn_hot'*"
} -result refused

test size-2.4 {an I_REF past its range is refused} -body {
    refused rgc_mirror_10u [set_key $paper_text i_ref_ua 10001] "*i_ref_ua = 10001 is above 10000*"
} -result refused

test size-2.5 {missing tables are refused} -body {
    refused rgc_mirror_10u $paper_text "*does not exist (run rgcsize tables)*" [scratch]
} -result refused

test size-2.6 {a truncated table is refused} -body {
    set dir [scratch]
    foreach path [glob [file join [file dirname [require_file [file join $tables stamp]]] *.tsv]] {
        file link -symbolic [file join $dir [file tail $path]] $path
    }
    set whole [file join $tables sg13_lv_nmos_tt.tsv]
    set cut [file join $dir sg13_lv_nmos_tt.tsv]
    file delete $cut
    set in [open $whole rb]
    set out [open $cut wb]
    puts -nonewline $out [read $in 1000000]
    close $in
    close $out
    refused rgc_mirror_10u $paper_text "*truncated*" $dir
} -result refused

test size-2.7 {an unknown rule is refused} -body {
    refused rgc_mirror_10u "$paper_text\nrules {nokit_rule 1}\n" "*unknown rule 'nokit_rule'*"
} -result refused

cleanupTests
