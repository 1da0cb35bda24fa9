# ------------------------------------------------------------------------
# jobs.tcl
# Parallel ngspice runs, one run folder each
# ------------------------------------------------------------------------

namespace eval rgc {
    variable job_serial 0
    variable log_tail_lines 12
}

# ------------------------------------------------------------------------
# Run folders

proc rgc::spice_init {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $path]} {
        fail "the kit's ngspice start-up file $path does not exist"
    }
    return $path
}

proc rgc::spice_folder {dir} {
    file mkdir $dir
    file copy -force [spice_init] [file join $dir .spiceinit]
    return $dir
}

# RGC_JOBS if set, else the core count
proc rgc::job_limit {} {
    global env
    if {[info exists env(RGC_JOBS)]} {
        return [count $env(RGC_JOBS) RGC_JOBS]
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        fail "cannot count the cores (nproc: $cores); set RGC_JOBS"
    }
    return $cores
}

# Some ngspice failures leave exit status 0 and show only in the log
proc rgc::log_errors {path} {
    if {[catch {open $path r} handle]} {
        return "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return [regexp -all -inline -line -nocase \
        {^\s*(error\M.*|.*\merror:.*|.*simulation\(s\) aborted.*|.*timestep too small.*)$} \
        $text]
}

proc rgc::log_tail {path} {
    variable log_tail_lines
    if {[catch {open $path r} handle]} {
        return "(no log at $path)"
    }
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [join [lrange $lines end-[expr {$log_tail_lines - 1}] end] \n]
}

# ------------------------------------------------------------------------
# Runner

proc rgc::run_jobs {jobs {progress {}}} {
    variable job_serial

    set total [llength $jobs]
    set index 0
    foreach job $jobs {
        incr index
        if {[catch {dict size $job}]} {
            fail "job $index is garbled: $job"
        }
        require $job {label dir deck} "job $index"
    }
    if {$total == 0} {
        return 0
    }
    set limit [job_limit]
    foreach job $jobs {
        spice_folder [dict get $job dir]
    }

    set state ::rgc::jobs_[incr job_serial]
    upvar #0 $state run
    array set run {running 0 done 0 ended {} failures {} error {}}
    set queue $jobs

    try {
        while {[llength $queue] || $run(running)} {
            while {$run(running) < $limit && [llength $queue] && [llength $run(failures)] == 0
                    && $run(error) eq {}} {
                set queue [lassign $queue job]
                if {[catch {job_start $state $job} message]} {
                    lappend run(failures) [list [dict get $job label] $message]
                }
            }
            if {$run(running) == 0} break
            vwait ${state}(event)
            job_report $state $progress $total
        }
    } finally {
        # A Tcl error above must still leave no child behind
        while {$run(running)} {
            vwait ${state}(event)
            set run(ended) {}
        }
        set failures $run(failures)
        set problem $run(error)
        set done $run(done)
        unset run
    }

    if {[llength $failures]} {
        lassign [lindex $failures 0] label message
        set more [expr {[llength $failures] - 1}]
        set note [expr {$more ? " ($more more job(s) failed)" : {}}]
        fail "job $label failed$note: $message"
    }
    if {$problem ne {}} {
        fail $problem
    }
    return $done
}

proc rgc::job_start {state job} {
    global env
    upvar #0 $state run

    set dir  [file normalize [dict get $job dir]]
    set deck [dict get $job deck]
    if {![file isfile [file join $dir $deck]]} {
        error "deck $deck does not exist in [dict get $job dir]"
    }
    set log [open [file join $dir ngspice.log] w]

    # The child takes the folder and environment it is started with
    set saved {}
    foreach {name value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        if {[info exists env($name)]} {
            dict set saved $name $env($name)
        }
        set env($name) $value
    }
    set here [pwd]
    cd $dir
    set status [catch {open |[list ngspice -b $deck 2>@1] r} pipe]
    cd $here
    foreach name {PDK OMP_NUM_THREADS} {
        if {[dict exists $saved $name]} {
            set env($name) [dict get $saved $name]
        } else {
            unset env($name)
        }
    }
    if {$status} {
        close $log
        error "cannot start ngspice: $pipe"
    }

    fconfigure $pipe -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $pipe readable [list rgc::job_output $state $pipe $log $job]
    incr run(running)
}

proc rgc::job_output {state pipe log job} {
    upvar #0 $state run
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} return

    fileevent $pipe readable {}
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    close $log
    incr run(running) -1

    set path [file join [dict get $job dir] ngspice.log]
    set problem {}
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set problem "ngspice exited with status [lindex $code 2]" }
            CHILDKILLED { set problem "ngspice was killed by [lindex $code 2]" }
            default     { set problem "ngspice failed: $message" }
        }
    } elseif {[llength [set lines [log_errors $path]]]} {
        set problem "ngspice reported: [lindex $lines 0]"
    }
    if {$problem ne {}} {
        lappend run(failures) [list [dict get $job label] \
            "$problem\nlast lines of [dict get $job dir]/ngspice.log:\n[log_tail $path]"]
    } else {
        lappend run(ended) [dict get $job label]
    }
    set run(event) 1
}

proc rgc::job_report {state progress total} {
    upvar #0 $state run
    set ended {}
    if {[info exists run(ended)]} {
        set ended $run(ended)
    }
    set run(ended) {}
    foreach label $ended {
        incr run(done)
        if {$progress eq {} || $run(error) ne {}} continue
        if {[catch {{*}$progress $label $run(done) $total} message]} {
            set run(error) "progress of job $label: $message"
        }
    }
}
