# ------------------------------------------------------------------------
# design.tcl
# Design and sizes files, and the device list
# ------------------------------------------------------------------------

namespace eval rgc {
    variable kits {ihp-sg13g2}

    # model limits of cornerMOSlv.lib, um
    variable l_min    0.13
    variable l_max    10.0
    variable wf_min   0.15
    variable wf_max   10.0

    # cap_cmim generator, um
    variable cap_side_min 2.0
    variable cap_side_max 30.0

    # largest count of fingers times segments, or of MIM units
    variable count_max 200

    variable design_keys {
        name kit i_ref_ua i_aux_ua i_os_ua i_bias_ua
        vdd_min vdd_max vout_min corners targets
    }
    variable target_keys {
        iout_error_pct rout_mohm sigma_pct vds_ref_tt_mv vds_ref_window_mv
        vds_ref_margin_mv vdsat_tracking_mv prediction_mv idd_ua
    }

    variable roles {
        ref  nmos
        cas  nmos
        b    nmos
        os   nmos
        bias nmos
        pd   pmos
        pa   pmos
        ps   pmos
    }
    # Power-up parts, sized by rule and never swept
    variable powerup_roles {
        clamp nmos
        hsen  nmos
        hp    pmos
        hin   nmos
        hip   pmos
        hs    nmos
        hd    nmos
        hc    nmos
        htw   nmos
        cgr   nmos
    }
    variable fet_keys {w l nf stack}
    variable cap_keys {w l units}
}

# ------------------------------------------------------------------------
# Reading

proc rgc::fail {message} {
    return -code error -errorcode {RGC INPUT} $message
}

# A design or sizes file is a Tcl dict with comment lines. It is read as
# data and never evaluated.
proc rgc::read_dict_file {path what} {
    if {![file exists $path]} {
        fail "$what file $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {llength $body} count]} {
        fail "$what file $path is garbled: $count"
    }
    if {$count % 2} {
        fail "$what file $path is garbled: odd number of words"
    }
    return $body
}

proc rgc::number {value label {low {}} {high {}}} {
    if {![string is double -strict $value]} {
        fail "$label is not a number: '$value'"
    }
    if {$low ne {} && $value < $low} {
        fail "$label = $value is below $low"
    }
    if {$high ne {} && $value > $high} {
        fail "$label = $value is above $high"
    }
    return $value
}

proc rgc::count {value label} {
    if {![string is integer -strict $value] || $value < 1} {
        fail "$label is not a positive whole number: '$value'"
    }
    return $value
}

proc rgc::require {dict keys where} {
    foreach key $keys {
        if {![dict exists $dict $key]} {
            fail "$where has no key '$key'"
        }
    }
}

proc rgc::check_kit {kit where} {
    variable kits
    if {$kit ni $kits} {
        fail "$where names kit '$kit', which is not supported (known: [join $kits {, }])"
    }
}

# ------------------------------------------------------------------------
# Design file

proc rgc::load_design {path} {
    variable design_keys
    variable target_keys
    variable corner_table

    set design [read_dict_file $path design]
    set where "design file $path"
    require $design $design_keys $where
    check_kit [dict get $design kit] $where

    set name [dict get $design name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "$where has a bad name '$name'"
    }
    if {[file rootname [file tail $path]] ne $name} {
        fail "$where names the design '$name', unlike its file name"
    }

    foreach key {i_ref_ua i_aux_ua i_os_ua i_bias_ua} {
        number [dict get $design $key] "$where: $key" 0.001 10000
    }
    set vdd_min [number [dict get $design vdd_min] "$where: vdd_min" 0.5 1.5]
    set vdd_max [number [dict get $design vdd_max] "$where: vdd_max" 0.5 1.5]
    if {$vdd_min > $vdd_max} {
        fail "$where: vdd_min is above vdd_max"
    }
    number [dict get $design vout_min] "$where: vout_min" 0 $vdd_min

    set corners [dict get $design corners]
    if {[catch {llength $corners}] || [llength $corners] == 0} {
        fail "$where: corners is empty or garbled"
    }
    foreach corner $corners {
        if {![dict exists $corner_table $corner]} {
            fail "$where: unknown corner '$corner'"
        }
    }
    if {{tt} ni $corners} {
        fail "$where: corners lack tt, where the typical targets apply"
    }

    set targets [dict get $design targets]
    if {[catch {llength $targets} count] || $count % 2} {
        fail "$where: targets is garbled"
    }
    require $targets $target_keys "$where: targets"
    return $design
}

# ------------------------------------------------------------------------
# Sizes file

proc rgc::load_sizes {path {design {}}} {
    set sizes [read_dict_file $path sizes]
    return [check_sizes $sizes "sizes file $path" $design]
}

# Limits of the model and of the generators, for a sizes file or for the
# output of the size stage
proc rgc::check_sizes {sizes where {design {}}} {
    variable roles
    variable powerup_roles
    variable fet_keys
    variable cap_keys
    variable l_min
    variable l_max
    variable wf_min
    variable wf_max
    variable cap_side_min
    variable cap_side_max
    variable count_max

    require $sizes [concat design kit [dict keys $roles] [dict keys $powerup_roles] cos cgo] $where
    check_kit [dict get $sizes kit] $where
    if {$design ne {}} {
        if {[dict get $sizes design] ne [dict get $design name]} {
            fail "$where is for '[dict get $sizes design]', not '[dict get $design name]'"
        }
        if {[dict get $sizes kit] ne [dict get $design kit]} {
            fail "$where names kit '[dict get $sizes kit]', unlike the design"
        }
    }

    dict for {role kind} [dict merge $roles $powerup_roles] {
        set device [dict get $sizes $role]
        if {[catch {llength $device} count] || $count % 2} {
            fail "$where: $role is garbled"
        }
        require $device $fet_keys "$where: $role"
        set w  [number [dict get $device w] "$where: $role w" 0]
        set l  [number [dict get $device l] "$where: $role l" $l_min $l_max]
        set nf [count [dict get $device nf] "$where: $role nf"]
        count [dict get $device stack] "$where: $role stack"
        if {$nf * [dict get $device stack] > $count_max} {
            fail "$where: $role has [expr {$nf * [dict get $device stack]}] fingers, more than $count_max"
        }
        number [expr {$w / $nf}] "$where: $role finger width" $wf_min $wf_max
    }

    foreach key {cos cgo} {
        set cap [dict get $sizes $key]
        if {[catch {llength $cap} count] || $count % 2} {
            fail "$where: $key is garbled"
        }
        require $cap $cap_keys "$where: $key"
        number [dict get $cap w] "$where: $key w" $cap_side_min $cap_side_max
        number [dict get $cap l] "$where: $key l" $cap_side_min $cap_side_max
        if {[count [dict get $cap units] "$where: $key units"] > $count_max} {
            fail "$where: $key has more than $count_max units"
        }
    }

    # M_BIAS is built from M_REF's finger
    set ref  [dict get $sizes ref]
    set bias [dict get $sizes bias]
    set ref_finger  [expr {[dict get $ref w] / [dict get $ref nf]}]
    set bias_finger [expr {[dict get $bias w] / [dict get $bias nf]}]
    if {abs($ref_finger - $bias_finger) > 1e-9
            || abs([dict get $ref l] - [dict get $bias l]) > 1e-9} {
        fail "$where: bias finger ${bias_finger}x[dict get $bias l] differs from ref finger ${ref_finger}x[dict get $ref l]"
    }
    return $sizes
}

# ------------------------------------------------------------------------
# Device list

# Each entry holds name, model, pins (d g s b, or plus minus), w, l, nf
# and role. Widths are totals, in um. Series stacks run from the drain down.
proc rgc::instances {sizes} {
    set list {}

    foreach {half drain gate node gb bottom} {
        r IN  gcr x gbr M_REF
        o OUT gco y gbo M_OUT
    } {
        set upper [string toupper $half]
        lappend list {*}[stack $sizes ref  $bottom      $node  IN   VSS   VSS]
        lappend list {*}[stack $sizes cas  M_CAS$upper  $drain $gate $node VSS]
        lappend list {*}[stack $sizes b    M_B$upper    $gate  $gb  VSS   VSS]
        lappend list {*}[stack $sizes os   M_OS$upper   $gb    $gb  $node VSS]
        lappend list {*}[stack $sizes pa   M_PA$upper   $gate  pb   VDD   VDD]
        lappend list {*}[stack $sizes ps   M_PS$upper   $gb    pb   VDD   VDD]

        set cap [dict get $sizes cos]
        for {set unit 1} {$unit <= [dict get $cap units]} {incr unit} {
            lappend list [dict create name C_OS${upper}_$unit model cap_cmim \
                pins [list $gb $node] w [dict get $cap w] l [dict get $cap l] \
                nf 1 role cos]
        }
    }
    # The output cascode gate alone is slowed, so the reference loop closes
    # before M_OUT conducts at power-up.
    set cap [dict get $sizes cgo]
    for {set unit 1} {$unit <= [dict get $cap units]} {incr unit} {
        lappend list [dict create name C_GO_$unit model cap_cmim \
            pins {gco VSS} w [dict get $cap w] l [dict get $cap l] nf 1 role cgo]
    }

    lappend list {*}[stack $sizes bias M_BIAS pb IN VSS VSS]
    lappend list {*}[stack $sizes pd   M_PD   pb pb VDD VDD]

    # Power-up parts. The clamp lets the reference half hold IN while VDD
    # is still off. M_HSEN, a scaled copy of the M_OS stack from gbr to y,
    # outruns M_HP once y falls about n U_T ln 9 below x, and hold rises.
    # M_HS then clamps gco to the diode M_HD, which sits near the regulated
    # gco at I_AUX, so gco never rails while OUT is low and the output
    # still sinks current. The pull-down of hold is long and loaded by
    # M_HC, so the clamp lets go some 0.3 us late while gbo recovers.
    # M_HTW loads gbo from x as M_HSEN loads gbr from y, so both offset
    # generators start alike.
    lappend list {*}[stack $sizes clamp M_CLAMP IN     IN     gcr VSS]
    lappend list {*}[stack $sizes hsen  M_HSEN  hsense gbr    y   VSS]
    lappend list {*}[stack $sizes htw   M_HTW   x      gbo    x   VSS]
    lappend list {*}[stack $sizes hp    M_HP    hsense pb     VDD VDD]
    lappend list {*}[stack $sizes hin   M_HIN   hold   hsense VSS VSS]
    lappend list {*}[stack $sizes hip   M_HIP   hold   hsense VDD VDD]
    lappend list {*}[stack $sizes hc    M_HC    VSS    hold   VSS VSS]
    lappend list {*}[stack $sizes hs    M_HS    gco    hold   hz  VSS]
    lappend list {*}[stack $sizes hd    M_HD    hz     hz     VSS VSS]

    # Gate capacitance on gcr, so a fast VDD edge moves gcr and x less
    lappend list {*}[stack $sizes cgr   M_CGR   VSS  gcr  VSS VSS]
    return $list
}

proc rgc::stack {sizes role name drain gate source bulk} {
    variable roles
    variable powerup_roles
    set device [dict get $sizes $role]
    set model  sg13_lv_[dict get [dict merge $roles $powerup_roles] $role]
    set count  [dict get $device stack]
    set net    [string tolower [string range $name 2 end]]

    set list {}
    set top $drain
    for {set segment 1} {$segment <= $count} {incr segment} {
        set label $name
        set bottom $source
        if {$count > 1} {
            append label _$segment
            if {$segment < $count} {
                set bottom ${net}_$segment
            }
        }
        lappend list [dict create name $label model $model \
            pins [list $top $gate $bottom $bulk] \
            w [dict get $device w] l [dict get $device l] \
            nf [dict get $device nf] role $role]
        set top $bottom
    }
    return $list
}

# ------------------------------------------------------------------------
# Predictions

# Predicted operating point of one corner, as written by rgcsize size
proc rgc::prediction {sizes corner {where sizes}} {
    if {![dict exists $sizes predictions]} {
        fail "$where holds no predictions"
    }
    set predictions [dict get $sizes predictions]
    if {[catch {dict size $predictions}]} {
        fail "$where: predictions is garbled"
    }
    if {![dict exists $predictions $corner]} {
        fail "$where holds no prediction for corner $corner"
    }
    set point [dict get $predictions $corner]
    if {[catch {dict size $point}]} {
        fail "$where: prediction of corner $corner is garbled"
    }
    foreach key {vos_mv vds_ref_mv vdsat_ref_mv} {
        if {![dict exists $point $key]} {
            fail "$where: prediction of corner $corner has no $key"
        }
        number [dict get $point $key] "$where: prediction of $corner $key"
    }
    return $point
}
