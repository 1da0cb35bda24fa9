# ------------------------------------------------------------------------
# prerequisite.test
# Tests whose build products are missing fail
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]

# netlist.test is run with the build folder pointed at an empty place; its
# built-netlist test must fail, and no test may be skipped.
test prerequisite-1.1 {a missing netlist fails its test} -body {
    set empty [scratch]
    catch {
        exec env RGC_BUILD=$empty [info nameofexecutable] \
            [file join $root tests netlist.test] 2>@1
    } output
    set failed [regexp -line {^==== netlist-1.1 .*FAILED$} $output]
    set missing [string match "*prerequisite missing*" $output]
    regexp {Skipped\s+(\d+)} $output - skipped
    list $failed $missing $skipped
} -result {1 1 0}

test prerequisite-1.2 {the runner counts a file with no summary as failed} -body {
    set dir [scratch]
    file copy [file join $root tests all.tcl] $dir
    spill [file join $dir broken.test] "exit 3\n"
    catch {exec [info nameofexecutable] [file join $dir all.tcl] 2>@1} output
    regexp -line {^\d+ passed, \d+ failed$} $output counts
    list [string match "*broken: broken.test: no summary line*" $output] $counts
} -result {1 {0 passed, 1 failed}}

test prerequisite-1.3 {the runner counts a skipped test as failed} -body {
    set dir [scratch]
    file copy [file join $root tests all.tcl] $dir
    spill [file join $dir skips.test] [join {
        {package require tcltest}
        {namespace import tcltest::*}
        {test s-1 {never runs} -constraints nothere -body {}}
        {cleanupTests}
    } \n]
    catch {exec [info nameofexecutable] [file join $dir all.tcl] 2>@1} output
    regexp -line {^\d+ passed, \d+ failed$} $output counts
    set counts
} -result {0 passed, 1 failed}

cleanupTests
