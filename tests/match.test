# ------------------------------------------------------------------------
# match.test
# Limits of the matched-group table
# ------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tool emit_layout.tcl]
source [file join $root tool match.tcl]

set good [slurp [file join $cases match good.txt]]
set groups {ref_out b os pa ps}

# Table text with one line replaced, the line found by its first fields
proc edit {text pattern replacement} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            set line $replacement
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        error "no line matches $pattern"
    }
    return [join $lines \n]
}

proc misses_of {text} {
    set path [file join [scratch] match.txt]
    spill $path $text
    rgc::match_misses [rgc::read_match $path] $::groups
}

# ---------------------------------------------------------------- limits

test match-1.1 {the good case has no miss} -body {
    misses_of $good
} -result {}

test match-1.2 {a distance at the limit passes} -body {
    set text [edit $good {^centroid pa +M_PAO} \
        "centroid pa         M_PAO         40   200.000     0.100    57.700  N"]
    misses_of [edit $text {^distance pa } "distance pa               0.100"]
} -result {}

test match-1.3 {a distance just past the limit is a miss} -body {
    set text [edit $good {^centroid pa +M_PAO} \
        "centroid pa         M_PAO         40   200.000     0.000    57.801  N"]
    misses_of [edit $text {^distance pa } "distance pa               0.101"]
} -match glob -result {{pa: centroids 0.101 um apart*}}

test match-1.4 {a distance past the limit is found on either side} -body {
    set text [edit $good {^centroid os +M_OSR} \
        "centroid os         M_OSR          4   186.720    -0.120    20.510  N"]
    set first [misses_of [edit $text {^distance os } "distance os               0.120"]]
    set text [edit $good {^centroid os +M_OSO} \
        "centroid os         M_OSO          4   186.720    -0.120    20.510  N"]
    set second [misses_of [edit $text {^distance os } "distance os               0.120"]]
    list [llength $first] [llength $second]
} -result {1 1}

test match-1.5 {sides in opposite orientations are a miss} -body {
    misses_of [edit $good {^centroid b +M_BO} \
        "centroid b          M_BO           2    33.887     0.000    32.905  FN"]
} -result {{b: M_BR is placed N and M_BO FN}}

test match-1.6 {the orientation fault is found with the sides swapped} -body {
    misses_of [edit $good {^centroid b +M_BR} \
        "centroid b          M_BR           2    33.887     0.000    32.905  FN"]
} -result {{b: M_BR is placed FN and M_BO N}}

test match-1.7 {a side in two orientations is a miss} -body {
    misses_of [edit $good {^centroid os +M_OSO} \
        "centroid os         M_OSO          4   186.720     0.000    20.510  N,FN"]
} -result {{os: M_OSO is placed in more than one orientation (N,FN)}}

test match-1.8 {both sides flipped alike pass} -body {
    set text [edit $good {^centroid ps +M_PSR} \
        "centroid ps         M_PSR         16    80.000     0.000    69.860  FN"]
    misses_of [edit $text {^centroid ps +M_PSO} \
        "centroid ps         M_PSO         16    80.000     0.000    69.860  FN"]
} -result {}

test match-1.9 {metal cover at the limit passes} -body {
    misses_of [edit $good {^cover +ref_out +m4 } "cover    ref_out    m4         2.539     2.439"]
} -result {}

test match-1.10 {metal cover just past the limit is a miss, on either side} -body {
    list [misses_of [edit $good {^cover +ref_out +m4 } "cover    ref_out    m4         2.540     2.439"]] \
        [misses_of [edit $good {^cover +ref_out +m4 } "cover    ref_out    m4         2.439     2.540"]]
} -result {{{ref_out: m4 covers 2.540 % of M_REF and 2.439 % of M_OUT (limit 0.1 points)}} {{ref_out: m4 covers 2.439 % of M_REF and 2.540 % of M_OUT (limit 0.1 points)}}}

test match-1.11 {unequal gate areas are a miss} -body {
    misses_of [edit $good {^centroid ref_out +M_OUT} \
        "centroid ref_out    M_OUT          4   169.500     0.000     6.225  N"]
} -result {{ref_out: gate areas differ (169.494 um2 and 169.500 um2)}}

# ---------------------------------------------------------------- refused tables

test match-2.1 {a missing table is refused} -body {
    rgc::read_match [file join [scratch] none.txt]
} -returnCodes error -match glob -result {no matched-group table *}

test match-2.2 {an empty table is refused} -body {
    misses_of "# nothing here\n"
} -returnCodes error -match glob -result {*holds no matched group}

test match-2.3 {a garbled line is refused} -body {
    misses_of [edit $good {^distance b } "distance b  zero"]
} -returnCodes error -match glob -result {*line * is not a number: 'zero'}

test match-2.4 {an unknown line is refused} -body {
    misses_of "$good\ncentre b 0 0\n"
} -returnCodes error -match glob -result {*unknown line*}

test match-2.5 {a short centroid line is refused} -body {
    misses_of [edit $good {^centroid b +M_BO} "centroid b M_BO 2 33.887 0.000 32.905"]
} -returnCodes error -match glob -result {*a centroid line has 8 fields}

test match-2.6 {a missing group is refused} -body {
    set kept {}
    foreach line [split $good \n] {
        if {![regexp {^\S+\s+ps\s} $line]} {
            lappend kept $line
        }
    }
    misses_of [join $kept \n]
} -returnCodes error -result {the table has no group ps}

test match-2.7 {a missing side is refused} -body {
    misses_of [edit $good {^centroid pa +M_PAO} "# side left out"]
} -returnCodes error -result {group pa needs exactly two sides}

test match-2.8 {a missing cover layer is refused} -body {
    misses_of [edit $good {^cover +os +m5 } "# layer left out"]
} -returnCodes error -result {group os has no cover line for m5}

test match-2.9 {a printed distance that the centroids deny is refused} -body {
    misses_of [edit $good {^distance ref_out } "distance ref_out          0.050"]
} -returnCodes error -match glob -result {group ref_out: printed distance 0.050 um*}

test match-2.10 {a side given twice is refused} -body {
    misses_of [edit $good {^centroid b +M_BO} \
        "centroid b          M_BR           2    33.887     0.000    32.905  N"]
} -returnCodes error -match glob -result {*side M_BR of b is given twice}

cleanupTests
