# ------------------------------------------------------------------------
# common.tcl
# Shared procedures of the test files
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
source [file join $::root tool corners.tcl]
source [file join $::root tool design.tcl]

# Build products live in build/ unless RGC_BUILD points elsewhere, which
# the prerequisite test uses to hide them.
set ::build [expr {[info exists ::env(RGC_BUILD)] ? $::env(RGC_BUILD) : [file join $::root build]}]

# A missing prerequisite is an error, so the test fails and is never skipped
proc require_file {path} {
    if {![file exists $path]} {
        error "prerequisite missing: $path (run make first)"
    }
    return $path
}

proc require_tool {name} {
    if {[auto_execok $name] eq {}} {
        error "prerequisite missing: the command $name"
    }
}

proc slurp {path} {
    set handle [open [require_file $path] r]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set ::scratch_count 0
proc scratch {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base rgc-test-[pid]-[incr ::scratch_count]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Lays out a design folder with NAME.tcl and NAME/sizes.tcl in a scratch
# folder and returns the folder
proc case_tree {name design_text sizes_text} {
    set dir [scratch]
    spill [file join $dir designs $name.tcl] $design_text
    spill [file join $dir designs $name sizes.tcl] $sizes_text
    return $dir
}

# Runs rgcsize in DIR and returns {status stdout stderr}
proc run_tool {dir args} {
    set errors [file join $dir stderr.txt]
    set status 0
    set here [pwd]
    cd $dir
    if {[catch {exec [info nameofexecutable] [file join $::root tool rgcsize] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq {CHILDSTATUS}} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    cd $here
    set message [slurp $errors]
    file delete $errors
    return [list $status $output $message]
}

# Removes KEY from the top level of a dict file text, or from the dict
# held under PARENT
proc drop_key {text key {parent {}}} {
    set kept {}
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {$parent eq {}} {
        return [dict remove $body $key]
    }
    dict set body $parent [dict remove [dict get $body $parent] $key]
    return $body
}

proc set_key {text path value} {
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    dict set body {*}$path $value
    return $body
}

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
