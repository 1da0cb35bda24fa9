# ------------------------------------------------------------------------
# all.tcl
# Runs every test file and sums the results
# ------------------------------------------------------------------------

set test_dir [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $test_dir *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $test_dir $name}]
}

# Listed misses: failing cases kept in the suite, each with its reason
set misses {}
set list_file [file join $test_dir misses.txt]
if {[file exists $list_file]} {
    set handle [open $list_file r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
}

set passed 0
set failed 0
set missed {}
set broken {}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file -verbose e 2>@1} output]
    puts $output

    # A file that dies or prints no summary counts as a failure
    set summary [regexp -all -inline -line \
        {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {[llength $summary] != 5} {
        lappend broken "$name: no summary line"
        incr failed
        continue
    }
    lassign $summary - total pass skip fail
    incr passed $pass
    if {$skip > 0} {
        lappend broken "$name: $skip skipped"
        incr failed $skip
    }
    foreach {- test} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {[dict exists $misses $test]} {
            lappend missed "$test ([dict get $misses $test])"
            incr fail -1
        }
    }
    incr failed $fail
}

foreach line $broken {
    puts "broken: $line"
}
foreach line $missed {
    puts "listed miss: $line"
}
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
