# ------------------------------------------------------------------------
# match.tcl
# Limits of the matched-group table of a layout
# ------------------------------------------------------------------------

namespace eval rgc {
    # Centroid distance of the two sides, um
    variable match_distance 0.1

    # Difference of the gate area under one metal layer, percent points
    variable match_cover 0.1

    variable match_layers {m1 m2 m3 m4 m5 m6}
}

# ------------------------------------------------------------------------
# Reading

# Table as a dict: group -> sides {side {fingers area x y turns}},
# distance, and cover {layer {a b}}
proc rgc::read_match {path} {
    if {![file readable $path]} {
        fail "no matched-group table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set number 0
    set table {}
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            centroid {
                if {[llength $fields] != 8} {
                    fail "$where: a centroid line has 8 fields"
                }
                lassign $fields kind group side fingers area x y turns
                foreach value [list $fingers $area $x $y] {
                    number $value $where
                }
                if {[dict exists $table $group sides $side]} {
                    fail "$where: side $side of $group is given twice"
                }
                dict set table $group sides $side [list $fingers $area $x $y [split $turns ,]]
            }
            distance {
                if {[llength $fields] != 3} {
                    fail "$where: a distance line has 3 fields"
                }
                lassign $fields kind group distance
                number $distance $where
                dict set table $group distance $distance
            }
            cover {
                if {[llength $fields] != 5} {
                    fail "$where: a cover line has 5 fields"
                }
                lassign $fields kind group layer a b
                number $a $where
                number $b $where
                dict set table $group cover $layer [list $a $b]
            }
            default {
                fail "$where: unknown line '$line'"
            }
        }
    }
    if {![dict size $table]} {
        fail "$path holds no matched group"
    }
    return $table
}

# ------------------------------------------------------------------------
# Limits

# Misses of every group, one line each. A table that lacks a group, a
# side, a distance or a layer is refused, never passed.
proc rgc::match_misses {table groups} {
    variable match_distance
    variable match_cover
    variable match_layers

    set misses {}
    foreach group $groups {
        if {![dict exists $table $group]} {
            fail "the table has no group $group"
        }
        set entry [dict get $table $group]
        if {![dict exists $entry sides] || [dict size [dict get $entry sides]] != 2} {
            fail "group $group needs exactly two sides"
        }
        if {![dict exists $entry distance]} {
            fail "group $group has no distance line"
        }
        lassign [dict values [dict get $entry sides]] side_a side_b
        lassign [dict keys [dict get $entry sides]] name_a name_b
        lassign $side_a fingers_a area_a x_a y_a turns_a
        lassign $side_b fingers_b area_b x_b y_b turns_b

        # Distance from the centroids, so a printed figure cannot hide one
        set distance [expr {hypot($x_a - $x_b, $y_a - $y_b)}]
        if {abs($distance - [dict get $entry distance]) > 0.002} {
            fail "group $group: printed distance [dict get $entry distance] um, centroids give [format %.3f $distance] um"
        }
        if {$distance > $match_distance} {
            lappend misses "$group: centroids [format %.3f $distance] um apart (limit $match_distance um)"
        }

        foreach name [list $name_a $name_b] turns [list $turns_a $turns_b] {
            if {[llength $turns] != 1} {
                lappend misses "$group: $name is placed in more than one orientation ([join $turns ,])"
            }
        }
        if {[llength $turns_a] == 1 && [llength $turns_b] == 1 && $turns_a ne $turns_b} {
            lappend misses "$group: $name_a is placed $turns_a and $name_b $turns_b"
        }
        if {$area_a != $area_b} {
            lappend misses "$group: gate areas differ ($area_a um2 and $area_b um2)"
        }

        foreach layer $match_layers {
            if {![dict exists $entry cover $layer]} {
                fail "group $group has no cover line for $layer"
            }
            lassign [dict get $entry cover $layer] a b
            if {abs($a - $b) > $match_cover + 1e-9} {
                lappend misses "$group: $layer covers $a % of $name_a and $b % of $name_b (limit $match_cover points)"
            }
        }
    }
    return $misses
}

# ------------------------------------------------------------------------
# Stage

proc rgc::stage_match {path} {
    variable matched_groups
    set table [read_match $path]
    set groups {}
    foreach {group side_a side_b} $matched_groups {
        lappend groups $group
    }
    set misses [match_misses $table $groups]
    foreach group $groups {
        puts [format "%-8s %7.3f um" $group [dict get $table $group distance]]
    }
    if {[llength $misses]} {
        foreach miss $misses {
            puts stderr "miss: $miss"
        }
        return -code error -errorcode {RGC MATCH} "[llength $misses] matched-group limits missed in $path"
    }
    puts "every matched group within its limits"
}
