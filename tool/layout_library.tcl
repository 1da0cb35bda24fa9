# ------------------------------------------------------------------------
# layout_library.tcl
# Drawing library of the emitted layout scripts
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Placement and routing

namespace eval lay {
    # Wiring rules, um
    variable device_gap   0.6
    variable track_pitch  0.6
    variable track_width  0.3
    variable track_length 0.8
    variable channel_edge 0.4
    variable strip_height 0.6
    variable ring_margin  1.2
    variable trunk_pitch  1.0
    variable trunk_width  0.3
    variable via_size     0.2
    variable pin_size     0.6
    variable well_margin  1.0
    variable area_gap     3.0

    # Cap channel on Metal5, top plate tabs on TopMetal1
    variable cap_gap      1.2
    variable cap_pitch    2.0
    variable cap_track    1.0
    variable cap_edge     1.0
    variable tab_width    1.64
    variable topvia_size  0.62

    # Cap grid above the nmos area, on Metal5 and TopMetal1 only
    variable landing_gap  4.0
    variable spine_width  0.4
    variable strap_height 2.0
    variable plate_inset  0.8
    variable tab_space    1.64

    variable kinds     {}
    variable units     {}
    variable rows      {}
    variable caps      {}
    variable grid      {}
    variable grid_plan {}
    variable pairs     {}
    variable pins      {}
    variable channels  {}
    variable trunks    {}
    variable areas     {}
    variable groups    {}
    variable painted   {}
}

# ------------------------------------------------------------------------
# Drawing primitives

proc lay::um {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {$layer in {m1 m2 m3 m4 m5 m6}} {
        variable painted
        dict lappend painted $layer [list $x1 $y1 $x2 $y2]
    }
}

proc lay::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal wire from x1 to x2, its ends half a width past the points
proc lay::hwire {layer y x1 x2 width {height {}}} {
    set half [expr {$width / 2.0}]
    if {$height eq {}} {
        set height $width
    }
    set rise [expr {$height / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $rise}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $rise}]
}

proc lay::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------------------
# Devices

# Each kind of device is generated once, measured, and placed as often as
# needed. Terminal offsets are taken from the generator's port labels.
proc lay::kind {model params} {
    variable kinds
    set key [list $model $params]
    if {[dict exists $kinds $key]} {
        return $key
    }

    box values -500um -500um -500um -500um
    magic::gencell sg13g2::$model lay_probe \
        {*}[dict merge [sg13g2::${model}_defaults] $params]
    select cell lay_probe
    lassign [box values] llx lly urx ury
    set def [instance list celldef lay_probe]

    set terms {}
    if {$model eq "cap_cmim"} {
        goto lay_probe/C1
        lassign [box values] x y
        lappend terms [list PLUS [expr {$x - $llx}] [expr {$y - $lly}] cap]
    } else {
        set nf [dict get $params nf]
        if {$nf == 1} {
            set labels {D S G}
        } else {
            set labels {D0 S1 G0}
        }
        foreach role {D S G} label $labels {
            goto lay_probe/$label
            lassign [box values] x($role) y($role)
        }
        set pitch [expr {$x(S) - $x(D)}]
        for {set column 0} {$column <= $nf} {incr column} {
            set role [expr {$column % 2 ? "S" : "D"}]
            lappend terms [list $role \
                [expr {$x(D) + $column * $pitch - $llx}] \
                [expr {$y(D) - $lly}] down]
        }
        for {set finger 0} {$finger < $nf} {incr finger} {
            lappend terms [list G \
                [expr {$x(D) + ($finger + 0.5) * $pitch - $llx}] \
                [expr {$y(G) - $lly}] up]
        }
    }

    select cell lay_probe
    delete
    dict set kinds $key [dict create model $model def $def \
        width [expr {$urx - $llx}] height [expr {$ury - $lly}] terms $terms]
    return $key
}

# unit NAME MODEL PARAMS PINS ?FLIP?
# PINS maps D G S (or PLUS MINUS) to nets. FLIP mirrors the unit left to right.
proc lay::unit {name model params pins {flip 0}} {
    variable units
    set key [kind $model $params]
    dict set units $name [dict create kind $key pins $pins flip $flip x 0 y 0]
}

proc lay::row {type names} {
    variable rows
    lappend rows [dict create type $type units $names]
}

proc lay::caprow {left right} {
    variable caps
    set caps [list $left $right]
}

proc lay::capgrid {names} {
    variable grid
    set grid $names
}

proc lay::pair {left right} {
    variable pairs
    lappend pairs $left $right
}

proc lay::pin {net} {
    variable pins
    lappend pins $net
}

proc lay::kindof {name} {
    variable units
    variable kinds
    return [dict get $kinds [dict get $units $name kind]]
}

# Terminals of a placed unit: net, x, y and direction, in um
proc lay::terminals {name} {
    variable units
    set unit [dict get $units $name]
    set kind [kindof $name]
    set width [dict get $kind width]
    set list {}
    foreach term [dict get $kind terms] {
        lassign $term role dx dy direction
        set net [dict get $unit pins $role]
        if {[dict get $unit flip]} {
            set dx [expr {$width - $dx}]
        }
        lappend list [list $net \
            [expr {[dict get $unit x] + $dx}] [expr {[dict get $unit y] + $dy}] \
            $direction]
    }
    return $list
}

# x of the Metal5 stub of a bottom plate, on the outer side of the unit
proc lay::cap_stub {name} {
    variable units
    variable cap_edge
    variable cap_track
    set offset [expr {$cap_edge + $cap_track / 2.0}]
    if {[dict get $units $name flip]} {
        set offset [expr {[dict get [kindof $name] width] - $offset}]
    }
    return [expr {[dict get $units $name x] + $offset}]
}

# ------------------------------------------------------------------------
# Floorplan

proc lay::row_width {names} {
    variable device_gap
    set width 0
    foreach name $names {
        set width [expr {$width + [dict get [kindof $name] width] + $device_gap}]
    }
    return [expr {$width - $device_gap}]
}

proc lay::tap_net {type} {
    return [expr {$type eq "nmos" ? "VSS" : "VDD"}]
}

# Left-edge packing of net spans into tracks. A pair whose spans do not
# overlap shares one track, so both halves see the same wiring.
proc lay::pack {spans} {
    variable pairs
    variable track_pitch
    set items {}
    set done {}
    foreach net [dict keys $spans] {
        if {$net in $done} continue
        set group [list $net]
        set index [lsearch -exact $pairs $net]
        if {$index >= 0} {
            set mate [lindex $pairs [expr {$index ^ 1}]]
            if {[dict exists $spans $mate]} {
                lassign [dict get $spans $net] a1 a2
                lassign [dict get $spans $mate] b1 b2
                if {$a2 + $track_pitch < $b1 || $b2 + $track_pitch < $a1} {
                    lappend group $mate
                }
            }
        }
        lappend done {*}$group
        set left 1e9
        foreach member $group {
            set left [expr {min($left, [lindex [dict get $spans $member] 0])}]
        }
        lappend items [list $left $group]
    }

    set tracks {}
    set result {}
    foreach item [lsort -real -index 0 $items] {
        set group [lindex $item 1]
        set chosen -1
        for {set index 0} {$index < [llength $tracks]} {incr index} {
            set free 1
            foreach member $group {
                lassign [dict get $spans $member] x1 x2
                foreach used [lindex $tracks $index] {
                    lassign $used u1 u2
                    if {$x1 < $u2 + $track_pitch && $u1 < $x2 + $track_pitch} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set chosen $index
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $tracks]
            lappend tracks {}
        }
        set used [lindex $tracks $chosen]
        foreach member $group {
            lappend used [dict get $spans $member]
            dict set result $member $chosen
        }
        lset tracks $chosen $used
    }
    return [list [llength $tracks] $result]
}

# Spans of x that a trunk must not pass over in each row: the gates of
# every unit of a matched group, widened by half a trunk and a margin
proc lay::blocked_spans {} {
    variable rows
    variable groups
    variable trunk_width
    set members {}
    foreach entry $groups {
        lassign $entry group side_a units_a side_b units_b
        lappend members {*}$units_a {*}$units_b
    }
    set widen [expr {$trunk_width / 2.0 + 0.05}]
    set blocked {}
    foreach row $rows {
        set spans {}
        foreach name [dict get $row units] {
            if {$name ni $members} continue
            set x1 1e9
            set x2 -1e9
            foreach gate [gates $name] {
                set x1 [expr {min($x1, [lindex $gate 0])}]
                set x2 [expr {max($x2, [lindex $gate 2])}]
            }
            lappend spans [list [expr {$x1 - $widen}] [expr {$x2 + $widen}]]
        }
        lappend blocked $spans
    }
    return $blocked
}

# Blocked spans of the rows between the lowest and highest place of a
# net. Row i lies between its channels i,b and i,t, the pins below
# every row, and the cap channel and the cap grid above them.
proc lay::crossed_spans {blocked places} {
    set top [expr {2 * [llength $blocked] + 1}]
    set levels {}
    foreach place $places {
        switch -- $place {
            pin     { lappend levels -1 }
            cap     -
            grid    { lappend levels $top }
            default {
                lassign [split $place ,] index side
                lappend levels [expr {2 * $index + ($side eq "t" ? 2 : 0)}]
            }
        }
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    set spans {}
    for {set index 0} {$index < [llength $blocked]} {incr index} {
        set level [expr {2 * $index + 1}]
        if {$low < $level && $level < $high} {
            lappend spans {*}[lindex $blocked $index]
        }
    }
    return $spans
}

# Trunk x nearest WANT on a 0.05 um grid: a pitch clear of the trunks
# taken, outside the spans of its rows, and for a mirrored pair with -x
# outside the mate's spans. SIGN keeps a pair's trunk on its own half.
proc lay::trunk_place {want sign taken spans mate_spans mirrored} {
    variable trunk_pitch
    set start [expr {round($want / 0.05)}]
    for {set step 0} {$step < 8000} {incr step} {
        foreach direction {1 -1} {
            set x [expr {($start + $direction * $step) * 0.05}]
            if {$sign != 0 && $sign * $x < $trunk_pitch / 2.0 - 1e-6} continue
            set free 1
            foreach used $taken {
                if {abs($used - $x) < $trunk_pitch - 1e-6} { set free 0 }
                if {$mirrored && abs($used + $x) < $trunk_pitch - 1e-6} { set free 0 }
            }
            foreach span $spans {
                lassign $span x1 x2
                if {$x > $x1 && $x < $x2} { set free 0 }
            }
            foreach span $mate_spans {
                lassign $span x1 x2
                if {-$x > $x1 && -$x < $x2} { set free 0 }
            }
            if {$free} {
                return $x
            }
        }
    }
    error "no place for a trunk near x = $want"
}

proc lay::plan {} {
    variable trunk_width
    variable units
    variable rows
    variable caps
    variable grid
    variable pairs
    variable pins
    variable channels
    variable trunks
    variable areas
    variable device_gap
    variable track_pitch
    variable track_length
    variable channel_edge
    variable strip_height
    variable ring_margin
    variable trunk_pitch
    variable area_gap
    variable well_margin
    variable cap_gap
    variable cap_pitch
    variable cap_track
    variable cap_edge

    # x of every unit, rows centred on x = 0
    set widest {nmos 0 pmos 0}
    foreach row $rows {
        set type [dict get $row type]
        set x [expr {-[row_width [dict get $row units]] / 2.0}]
        dict set widest $type [expr {max([dict get $widest $type], -2 * $x)}]
        foreach name [dict get $row units] {
            dict set units $name x $x
            set x [expr {$x + [dict get [kindof $name] width] + $device_gap}]
        }
    }
    lassign $caps left right
    set x [expr {-$cap_gap / 2.0}]
    foreach name $left {
        set x [expr {$x - [dict get [kindof $name] width]}]
        dict set units $name x $x
        set x [expr {$x - $cap_gap}]
    }
    set x [expr {$cap_gap / 2.0}]
    foreach name $right {
        dict set units $name x $x
        set x [expr {$x + [dict get [kindof $name] width] + $cap_gap}]
    }

    # Nets seen by each channel, with the x of their terminals
    set places {}
    set index 0
    foreach row $rows {
        set tap [tap_net [dict get $row type]]
        foreach name [dict get $row units] {
            foreach term [terminals $name] {
                lassign $term net x y direction
                if {$net eq $tap} continue
                set channel $index,[expr {$direction eq "down" ? "b" : "t"}]
                dict lappend places $net $channel
                dict lappend xs $channel,$net $x
            }
        }
        incr index
    }
    foreach name [concat {*}$caps] {
        set width [dict get [kindof $name] width]
        set plus [dict get $units $name pins PLUS]
        set minus [dict get $units $name pins MINUS]
        dict lappend places $plus cap
        dict lappend places $minus cap
        dict lappend xs cap,$plus [expr {[dict get $units $name x] + $width / 2.0}]
        dict lappend xs cap,$minus [cap_stub $name]
    }
    foreach net $pins {
        dict lappend places $net pin
    }

    if {[llength $grid]} {
        dict lappend places [dict get $units [lindex $grid 0] pins PLUS] grid
    }

    # A net in more than one channel gets a Metal4 trunk. Trunks of a
    # pair lie mirrored about x = 0, and no trunk passes over a gate of a
    # matched group in any row that it crosses.
    set blocked [blocked_spans]

    # The ring columns carry via stacks up to Metal4 (the cap grid's
    # bottom plates land on one), so no trunk runs along them
    set columns {}
    dict for {type width} $widest {
        if {$width <= 0} continue
        set centre [expr {$width / 2.0 + $ring_margin + $strip_height / 2.0}]
        set reach [expr {$strip_height / 2.0 + $trunk_width / 2.0 + 0.25}]
        lappend columns [list [expr {-$centre - $reach}] [expr {-$centre + $reach}]] \
            [list [expr {$centre - $reach}] [expr {$centre + $reach}]]
    }
    set blocked [lmap row_spans $blocked {concat $row_spans $columns}]
    set trunks {}
    set taken {}
    foreach net [lsort [dict keys $places]] {
        if {[llength [lsort -unique [dict get $places $net]]] < 2} continue
        if {[dict exists $trunks $net]} continue
        set sum 0
        set count 0
        dict for {key list} $xs {
            if {[lindex [split $key ,] end] ne $net} continue
            foreach x $list {
                set sum [expr {$sum + $x}]
                incr count
            }
        }
        set want [expr {$count ? $sum / $count : 0.0}]
        set index [lsearch -exact $pairs $net]
        set mate {}
        set sign 0
        if {$index >= 0} {
            set mate [lindex $pairs [expr {$index ^ 1}]]
            set sign [expr {$index % 2 == 0 ? -1 : 1}]
            set want [expr {$sign * max($sign * $want, $trunk_pitch / 2.0)}]
        }
        set crossed [crossed_spans $blocked [dict get $places $net]]
        set mate_crossed {}
        if {$mate ne {} && [dict exists $places $mate]} {
            set mate_crossed [crossed_spans $blocked [dict get $places $mate]]
        }
        set x [trunk_place $want $sign $taken $crossed $mate_crossed [expr {$mate ne {}}]]
        dict set trunks $net $x
        lappend taken $x
        if {$mate ne {} && [dict exists $places $mate]} {
            dict set trunks $mate [expr {-$x}]
            lappend taken [expr {-$x}]
        }
    }

    # Track spans, including the trunk
    set spans {}
    set channels {}
    dict for {key list} $xs {
        set parts [split $key ,]
        set net [lindex $parts end]
        set channel [join [lrange $parts 0 end-1] ,]
        if {[dict exists $trunks $net]} {
            lappend list [dict get $trunks $net]
        }
        set x1 [tcl::mathfunc::min {*}$list]
        set x2 [tcl::mathfunc::max {*}$list]
        set short [expr {$track_length - ($x2 - $x1)}]
        if {$short > 0} {
            set x1 [expr {$x1 - $short / 2.0}]
            set x2 [expr {$x2 + $short / 2.0}]
        }
        dict set spans $channel $net [list $x1 $x2]
    }
    # Tracks of a pair that cannot share a track get mirrored spans, so
    # both nets carry the same length of Metal3
    dict for {channel list} $spans {
        foreach {left right} $pairs {
            if {![dict exists $list $left] || ![dict exists $list $right]} continue
            lassign [dict get $list $left] l1 l2
            lassign [dict get $list $right] r1 r2
            if {$l2 + $track_pitch < $r1 || $r2 + $track_pitch < $l1} continue
            set x1 [expr {min($l1, -$r2)}]
            set x2 [expr {max($l2, -$r1)}]
            dict set spans $channel $left [list $x1 $x2]
            dict set spans $channel $right [list [expr {-$x2}] [expr {-$x1}]]
        }
    }

    dict for {channel list} $spans {
        if {$channel eq "cap"} {
            # Bottom plates take the tracks next to the caps, because their
            # Metal5 stubs must not cross another net's track.
            set bottom {}
            set top {}
            foreach name [concat {*}$caps] {
                set plus [dict get $units $name pins PLUS]
                set minus [dict get $units $name pins MINUS]
                dict set bottom $minus [dict get $list $minus]
                dict set top $plus [dict get $list $plus]
            }
            lassign [pack $bottom] count_bottom order_bottom
            if {$count_bottom > 1} {
                error "bottom plates of the caps need more than one track"
            }
            lassign [pack $top] count_top order_top
            dict for {net track} $order_top {
                dict set order_bottom $net [expr {$track + 1}]
            }
            dict set channels cap [dict create count [expr {1 + $count_top}] \
                tracks $order_bottom spans $list]
        } else {
            lassign [pack $list] count order
            dict set channels $channel [dict create count $count tracks $order spans $list]
        }
    }

    # y, bottom up: pins, nmos area, pmos area, cap channel, caps
    set y 0.0
    set previous {}
    set areas {}
    set index 0
    foreach row $rows {
        set type [dict get $row type]
        if {$type ne $previous} {
            if {$previous ne {}} {
                dict set areas $previous top [expr {$y + $strip_height}]
                set y [expr {$y + $strip_height + $area_gap}]
                if {$type eq "pmos"} {
                    set y [expr {$y + $well_margin}]
                }
            }
            dict set areas $type bottom $y
            dict set areas $type strips [list $y]
            set y [expr {$y + $strip_height}]
            set previous $type
        }
        foreach side {b t} {
            set count 0
            if {[dict exists $channels $index,$side]} {
                set count [dict get $channels $index,$side count]
            }
            set height($side) [expr {2 * $channel_edge + $count * $track_pitch}]
        }
        set base($index,b) [expr {$y + $channel_edge + $track_pitch / 2.0}]
        set y [expr {$y + $height(b)}]
        set top 0
        foreach name [dict get $row units] {
            dict set units $name y $y
            set top [expr {max($top, [dict get [kindof $name] height])}]
        }
        set y [expr {$y + $top}]
        set base($index,t) [expr {$y + $channel_edge + $track_pitch / 2.0}]
        set y [expr {$y + $height(t)}]
        dict set areas $type strips [concat [dict get $areas $type strips] $y]
        incr index
    }
    dict set areas $previous top [expr {$y + $strip_height}]
    set y [expr {$y + $strip_height + $area_gap}]
    if {$previous eq "pmos"} {
        set y [expr {$y + $well_margin}]
    }

    # Track y in every channel, counted from the row outwards
    dict for {channel data} $channels {
        if {$channel eq "cap"} continue
        lassign [split $channel ,] index side
        set count [dict get $data count]
        set list {}
        dict for {net track} [dict get $data tracks] {
            if {$side eq "b"} {
                set ty [expr {$base($index,b) + ($count - 1 - $track) * $track_pitch}]
            } else {
                set ty [expr {$base($index,t) + $track * $track_pitch}]
            }
            dict set list $net $ty
        }
        dict set channels $channel y $list
    }

    # Each area spans its widest row, with the ring outside
    dict for {type data} $areas {
        set half [expr {[dict get $widest $type] / 2.0 + $ring_margin}]
        dict set areas $type left [expr {-$half - $strip_height}]
        dict set areas $type right [expr {$half + $strip_height}]
    }

    # The cap channel starts above the cap grid
    if {[llength $grid]} {
        set y [expr {max($y, [place_grid] + $cap_gap)}]
    }

    # Cap channel and caps
    if {[dict exists $channels cap]} {
        set count [dict get $channels cap count]
        set list {}
        dict for {net track} [dict get $channels cap tracks] {
            dict set list $net [expr {$y + $cap_edge + ($count - 1 - $track) * $cap_pitch + $cap_pitch / 2.0}]
        }
        dict set channels cap y $list
        set y [expr {$y + 2 * $cap_edge + $count * $cap_pitch}]
    }
    foreach name [concat {*}$caps] {
        dict set units $name y $y
    }

    # Place the cells
    dict for {name unit} $units {
        set kind [kindof $name]
        box position [um [dict get $unit x]] [um [dict get $unit y]]
        if {[dict get $unit flip]} {
            getcell [dict get $kind def] h
        } else {
            getcell [dict get $kind def]
        }
        identify $name
    }
}

# Cap grid in rows of its own above every transistor row, so no plate
# lies over a gate. The column count keeps the block nearest to square.
# The top plates land on the trunk of their net in the gap below the
# grid, and the bottom plates reach the ring of the area whose tap net
# they share. Returns the top of the grid.
proc lay::place_grid {} {
    variable units
    variable grid
    variable grid_plan
    variable caps
    variable channels
    variable trunks
    variable areas
    variable cap_gap
    variable cap_edge
    variable cap_pitch
    variable landing_gap
    variable well_margin

    set first [lindex $grid 0]
    set kind [kindof $first]
    set width [dict get $kind width]
    set height [dict get $kind height]
    set plus [dict get $units $first pins PLUS]
    set minus [dict get $units $first pins MINUS]

    set area {}
    foreach type [dict keys $areas] {
        if {[tap_net $type] eq $minus} {
            set area $type
        }
    }
    if {$area eq {}} {
        error "bottom plate net $minus of the cap grid is no tap net"
    }
    if {![dict exists $trunks $plus]} {
        error "top plate net $plus of the cap grid has no trunk"
    }

    # Grid above every transistor area, the landing on the trunk in the
    # gap below it
    set roof 0.0
    dict for {type data} $areas {
        set edge [dict get $data top]
        if {$type eq "pmos"} {
            set edge [expr {$edge + $well_margin}]
        }
        set roof [expr {max($roof, $edge)}]
    }
    set base [expr {$roof + $landing_gap}]
    set landing [expr {$roof + $landing_gap / 2.0}]

    # Width and height of the rest of the block
    set room 0
    dict for {type data} $areas {
        set room [expr {max($room, [dict get $data right] - [dict get $data left])}]
    }
    set row -$cap_gap
    set tallest 0
    foreach name [concat {*}$caps] {
        set row [expr {$row + [dict get [kindof $name] width] + $cap_gap}]
        set tallest [expr {max($tallest, [dict get [kindof $name] height])}]
    }
    set room [expr {max($room, $row)}]
    set above $tallest
    if {[dict exists $channels cap]} {
        set above [expr {$above + 2 * $cap_edge + [dict get $channels cap count] * $cap_pitch}]
    }
    set bottom [tcl::mathfunc::min {*}[lmap type [dict keys $areas] {dict get $areas $type bottom}]]

    # Fewest columns for the least area of the block
    set pitch_x [expr {$width + $cap_gap}]
    set pitch_y [expr {$height + $cap_gap}]
    set count [llength $grid]
    set best {}
    for {set trial 1} {$trial <= $count} {incr trial} {
        set trial_lines [expr {($count + $trial - 1) / $trial}]
        set block [expr {max($room, $trial * $pitch_x - $cap_gap)
            * ($base - $bottom + $trial_lines * $pitch_y + $above)}]
        if {$best eq {} || $block < $best - 1e-6} {
            set best $block
            set columns $trial
            set lines $trial_lines
        }
    }
    set left [expr {-($columns * $pitch_x - $cap_gap) / 2.0}]

    # Rows bottom up, the last one short
    set mids {}
    set line_units {}
    for {set line 0} {$line < $lines} {incr line} {
        set y [expr {$base + $line * $pitch_y}]
        lappend mids [expr {$y + $height / 2.0}]
        set names [lrange $grid [expr {$line * $columns}] [expr {($line + 1) * $columns - 1}]]
        set x [expr {-([llength $names] * $pitch_x - $cap_gap) / 2.0}]
        foreach name $names {
            dict set units $name x $x
            dict set units $name y $y
            set x [expr {$x + $pitch_x}]
        }
        lappend line_units $names
    }

    set grid_plan [dict create area $area left $left mids $mids lines $line_units \
        plus $plus landing [list [dict get $trunks $plus] $landing]]
    return [expr {$base + $lines * $pitch_y - $cap_gap}]
}

# ------------------------------------------------------------------------
# Contact pads

# The generator's source and drain pads on fingers narrower than 0.5 um
# are under the M1.d area, so Metal1 is grown downwards on every column.
proc lay::pads {} {
    variable units
    dict for {name unit} $units {
        lassign [dict get $unit kind] model params
        if {$model eq "cap_cmim" || [dict get $params w] >= 0.5} continue
        foreach term [terminals $name] {
            lassign $term net x y direction
            if {$direction ne "down"} continue
            rect m1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.105}]
        }
    }
}

# ------------------------------------------------------------------------
# Taps and wells

proc lay::strip {type x1 x2 y} {
    variable strip_height
    if {$type eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set middle [expr {$y + $strip_height / 2.0}]
    rect $diffusion $x1 $y $x2 [expr {$y + $strip_height}]
    rect $contact [expr {$x1 + 0.22}] [expr {$middle - 0.08}] [expr {$x2 - 0.22}] [expr {$middle + 0.08}]
    rect m1 [expr {$x1 + 0.1}] [expr {$middle - 0.2}] [expr {$x2 - 0.1}] [expr {$middle + 0.2}]
}

proc lay::column {type x y1 y2} {
    variable strip_height
    if {$type eq "nmos"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set middle [expr {$x + $strip_height / 2.0}]
    rect $diffusion $x $y1 [expr {$x + $strip_height}] $y2
    rect $contact [expr {$middle - 0.08}] [expr {$y1 + 0.22}] [expr {$middle + 0.08}] [expr {$y2 - 0.22}]
    rect m1 [expr {$middle - 0.2}] [expr {$y1 + 0.1}] [expr {$middle + 0.2}] [expr {$y2 - 0.1}]
}

# Tap ring around each area and a strip between rows
proc lay::taps {} {
    variable areas
    variable strip_height
    variable well_margin
    dict for {type data} $areas {
        set left [dict get $data left]
        set right [dict get $data right]
        foreach y [dict get $data strips] {
            strip $type $left $right $y
        }
        column $type $left [dict get $data bottom] [dict get $data top]
        column $type [expr {$right - $strip_height}] [dict get $data bottom] [dict get $data top]
        if {$type eq "pmos"} {
            rect nwell [expr {$left - $well_margin}] [expr {[dict get $data bottom] - $well_margin}] \
                [expr {$right + $well_margin}] [expr {[dict get $data top] + $well_margin}]
        }
    }
}

# Centre of the tap strip below or above y in an area
proc lay::strip_centre {type y direction} {
    variable areas
    variable strip_height
    set best {}
    foreach strip [dict get $areas $type strips] {
        set centre [expr {$strip + $strip_height / 2.0}]
        if {$direction eq "down" && $centre < $y} {
            if {$best eq {} || $centre > $best} { set best $centre }
        }
        if {$direction eq "up" && $centre > $y} {
            if {$best eq {} || $centre < $best} { set best $centre }
        }
    }
    return $best
}

# ------------------------------------------------------------------------
# Wires

# wire NET: Metal2 from each terminal to its track or tap strip, Metal3
# tracks, the Metal4 trunk, and the Metal5 and TopMetal1 cap connections
proc lay::wire {net} {
    variable grid_plan
    variable units
    variable rows
    variable caps
    variable channels
    variable trunks
    variable areas
    variable pins
    variable track_width
    variable trunk_width
    variable via_size
    variable cap_track
    variable cap_edge
    variable tab_width
    variable topvia_size

    set found 0
    set index 0
    set stops {}
    set landings {}
    foreach row $rows {
        set type [dict get $row type]
        set tap [tap_net $type]
        foreach name [dict get $row units] {
            set gates {}
            foreach term [terminals $name] {
                lassign $term term_net x y direction
                if {$term_net ne $net} continue
                set found 1
                if {$direction eq "up"} {
                    lappend gates $x
                    set gate_y $y
                }
                set end [expr {$direction eq "down" ? -1 : 1}]
                if {$net eq $tap} {
                    set ty [strip_centre $type $y $direction]
                    vwire m2 $x $y [expr {$ty + $end * 0.15}] $via_size
                    dict lappend landings $ty $x
                } else {
                    set channel $index,[expr {$direction eq "down" ? "b" : "t"}]
                    set ty [dict get $channels $channel y $net]
                    vwire m2 $x $y [expr {$ty + $end * 0.15}] $via_size
                    square via2 $x $ty $via_size
                }
            }

            # The generator leaves the gate contacts of short fingers closer
            # than M1.b, so Metal1 joins them. On fingers narrower than
            # 0.4 um the join would pass within M1.b of the diffusion
            # contacts, and it is left out.
            set params [lindex [dict get $units $name kind] 1]
            if {[llength $gates] > 1 && [dict get $params w] >= 0.4} {
                hwire m1 $gate_y [tcl::mathfunc::min {*}$gates] \
                    [tcl::mathfunc::max {*}$gates] 0.2 0.21
            }
        }
        incr index
    }

    # Strip landings that come close are joined into one via row, because
    # two Metal2 ends from both sides of a strip can fall within M2.b.
    dict for {ty list} $landings {
        set list [lsort -real $list]
        set first [lindex $list 0]
        set last $first
        foreach x [lrange $list 1 end] {
            if {$x - $last > 0.8} {
                hwire m2 $ty $first $last $via_size 0.3
                hwire via1 $ty $first $last $via_size
                set first $x
            }
            set last $x
        }
        hwire m2 $ty $first $last $via_size 0.3
        hwire via1 $ty $first $last $via_size
    }
    # Tracks and their trunk vias
    dict for {channel data} $channels {
        if {$channel eq "cap"} continue
        if {![dict exists $data y $net]} continue
        set ty [dict get $data y $net]
        lassign [dict get $data spans $net] x1 x2
        hwire m3 $ty $x1 $x2 $track_width
        if {[dict exists $trunks $net]} {
            square via3 [dict get $trunks $net] $ty $via_size
            lappend stops $ty
        }
    }

    # Cap plates
    if {[dict exists $channels cap y $net]} {
        set ty [dict get $channels cap y $net]
        lassign [dict get $channels cap spans $net] x1 x2
        hwire m5 $ty $x1 $x2 $cap_track
        foreach name [concat {*}$caps] {
            set unit [dict get $units $name]
            set kind [kindof $name]
            set plus [dict get $unit pins PLUS]
            set minus [dict get $unit pins MINUS]
            set x [dict get $unit x]
            set y [dict get $unit y]
            if {$minus eq $net} {
                set stub [cap_stub $name]
                vwire m5 $stub [expr {$y + 0.5}] [expr {$ty - $cap_track / 2.0}] $cap_track
            }
            if {$plus eq $net} {
                set centre [expr {$x + [dict get $kind width] / 2.0}]
                vwire m6 $centre [expr {$y + 1.5}] [expr {$ty - 0.7}] $tab_width
                square via5 $centre $ty $topvia_size
            }
        }
        if {[dict exists $trunks $net]} {
            square via4 [dict get $trunks $net] $ty $via_size
            lappend stops $ty
        }
    }

    # Landing of the cap grid's top plates
    if {[dict exists $grid_plan plus] && [dict get $grid_plan plus] eq $net} {
        lappend stops [lindex [dict get $grid_plan landing] 1]
    }

    # Pin pad below the nmos area
    if {$net in $pins && [dict exists $trunks $net]} {
        set py [expr {[dict get $areas nmos bottom] - 2.0}]
        set x [dict get $trunks $net]
        square via3 $x $py $via_size
        lappend stops $py
        pin_label $net $x $py
        set found 1
    }

    if {[dict exists $trunks $net] && [llength $stops]} {
        set y1 [expr {[tcl::mathfunc::min {*}$stops] - 0.15}]
        set y2 [expr {[tcl::mathfunc::max {*}$stops] + 0.15}]
        vwire m4 [dict get $trunks $net] $y1 $y2 $trunk_width
    }
    if {!$found && ![dict exists $channels cap y $net]} {
        error "net $net has no terminal"
    }
}

# Plates of the cap grid. Metal5 joins the bottom plates along each row
# and along the left edge, and the spine runs down to a via stack on the
# top corner of the ring. TopMetal1 joins the top plates along each row to
# a riser past the right edge, and a bridge below the grid takes it to
# the vias on the trunk.
proc lay::capgrid_wire {} {
    variable units
    variable grid_plan
    variable areas
    variable strip_height
    variable via_size
    variable cap_track
    variable tab_width
    variable topvia_size
    variable spine_width
    variable strap_height
    variable plate_inset
    variable tab_space

    set left [dict get $grid_plan left]
    set mids [dict get $grid_plan mids]
    set lines [dict get $grid_plan lines]
    lassign [dict get $grid_plan landing] landing_x landing_y
    set area [dict get $areas [dict get $grid_plan area]]
    set width [dict get [kindof [lindex $lines 0 0]] width]
    set ring_x [expr {[dict get $area left] + $strip_height / 2.0}]
    set ring_y [expr {[dict get $area top] - $strip_height / 2.0}]

    # The spine runs down the outermost ring column, clear of every row
    set outer [tcl::mathfunc::min {*}[lmap type [dict keys $areas] {dict get $areas $type left}]]
    set spine [expr {$outer + $strip_height / 2.0}]
    set riser [expr {-$left - $plate_inset + $tab_space + $tab_width / 2.0 + 0.1}]

    # Bottom plates
    vwire m5 $spine $ring_y [lindex $mids end] $spine_width
    foreach mid $mids names $lines {
        set last [dict get $units [lindex $names end] x]
        hwire m5 $mid $spine [expr {$last + $width / 2.0}] $spine_width $strap_height
    }
    square via1 $ring_x $ring_y $via_size
    foreach layer {m2 m3 m4} via {via2 via3 via4} {
        square $layer $ring_x $ring_y 0.4
        square $via $ring_x $ring_y $via_size
    }

    # The stub always spans the whole spine, so no narrow Metal5 jog is
    # left where the ring column and the spine nearly line up.
    hwire m5 $ring_y [expr {min($ring_x, $spine)}] [expr {max($ring_x, $spine)}] $spine_width

    # Top plates
    foreach mid $mids names $lines {
        set start [dict get $units [lindex $names 0] x]
        hwire m6 $mid [expr {$start + $width / 2.0}] $riser $tab_width
    }
    set ends [concat $mids $landing_y]
    vwire m6 $riser [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $tab_width
    hwire m6 $landing_y $riser $landing_x $tab_width

    # Landing on the trunk
    square m5 $landing_x $landing_y $cap_track
    square via4 $landing_x $landing_y $via_size
    square via5 $landing_x $landing_y $topvia_size
}

proc lay::pin_label {net x y} {
    variable pin_size
    square m3 $x $y $pin_size
    label $net c metal3
    select area label
    port make
    select clear
}

# Supply pin on the outer corner of a ring. Tracks that run out to a
# trunk past the ring cross its columns, but never its strips.
proc lay::supply_pin {net type} {
    variable areas
    variable strip_height
    variable via_size
    set x [expr {[dict get $areas $type left] + $strip_height / 2.0}]
    if {$type eq "nmos"} {
        set y [expr {[dict get $areas $type bottom] + $strip_height / 2.0}]
    } else {
        set y [expr {[dict get $areas $type top] - $strip_height / 2.0}]
    }
    square via1 $x $y $via_size
    square m2 $x $y 0.4
    square via2 $x $y $via_size
    pin_label $net $x $y
}

# ------------------------------------------------------------------------
# Matched groups

# group NAME SIDE UNITS SIDE UNITS
proc lay::group {name side_a units_a side_b units_b} {
    variable groups
    lappend groups [list $name $side_a $units_a $side_b $units_b]
}

# Gate rectangles of a placed transistor unit, x1 y1 x2 y2 in um. The
# channel is centred on the source and drain labels.
proc lay::gates {name} {
    variable units
    lassign [dict get $units $name kind] model params
    set half_l [expr {[dict get $params l] / 2.0}]
    set half_w [expr {[dict get $params w] / 2.0}]
    set middle {}
    set xs {}
    foreach term [terminals $name] {
        lassign $term net x y direction
        if {$direction eq "up"} {
            lappend xs $x
        } elseif {$middle eq {}} {
            set middle $y
        }
    }
    set list {}
    foreach x $xs {
        lappend list [list [expr {$x - $half_l}] [expr {$middle - $half_w}] \
            [expr {$x + $half_l}] [expr {$middle + $half_w}]]
    }
    return $list
}

# Area of the union of rectangles, by slabs between their x edges
proc lay::union_area {rects} {
    set xs {}
    foreach rect $rects {
        lappend xs [lindex $rect 0] [lindex $rect 2]
    }
    set xs [lsort -real -unique $xs]
    set area 0.0
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 <= $xa && $x2 >= $xb} {
                lappend spans [list $y1 $y2]
            }
        }
        set top -1e9
        set covered 0.0
        foreach span [lsort -real -index 0 $spans] {
            lassign $span y1 y2
            if {$y2 <= $top} continue
            set covered [expr {$covered + $y2 - max($y1, $top)}]
            set top $y2
        }
        set area [expr {$area + $covered * ($xb - $xa)}]
    }
    return $area
}

# Area of a layer over a gate
proc lay::covered {layer gate} {
    variable painted
    lassign $gate gx1 gy1 gx2 gy2
    set pieces {}
    if {[dict exists $painted $layer]} {
        foreach rect [dict get $painted $layer] {
            lassign $rect x1 y1 x2 y2
            set x1 [expr {max($x1, $gx1)}]
            set x2 [expr {min($x2, $gx2)}]
            set y1 [expr {max($y1, $gy1)}]
            set y2 [expr {min($y2, $gy2)}]
            if {$x2 > $x1 && $y2 > $y1} {
                lappend pieces [list $x1 $y1 $x2 $y2]
            }
        }
    }
    return [union_area $pieces]
}

# Table of the matched groups: gate-area centroid and orientation of each
# side, their distance, and the share of the gate area under each metal.
# The cap units are counted as plates on Metal5 and TopMetal1 over their
# whole cell, because their metal is the generator's, not the script's.
proc lay::match_table {path cell} {
    variable groups
    variable units
    variable painted
    variable caps
    variable grid
    set layers {m1 m2 m3 m4 m5 m6}

    foreach name [concat {*}$caps $grid] {
        set kind [kindof $name]
        set x [dict get $units $name x]
        set y [dict get $units $name y]
        set box [list $x $y [expr {$x + [dict get $kind width]}] [expr {$y + [dict get $kind height]}]]
        dict lappend painted m5 $box
        dict lappend painted m6 $box
    }

    set lines {}
    lappend lines "# Matched groups of $cell, written by its layout script" \
        "# Centroids are weighted by gate area, in um. Cover gives the share of" \
        "# each side's gate area under a metal layer, in percent." \
        "#" \
        [format "# %-8s %-10s %-8s %7s %9s %9s %9s  %s" \
            kind group side fingers gate_um2 x_um y_um orientation]
    set covers {}
    set distances {}
    foreach entry $groups {
        lassign $entry group side_a units_a side_b units_b
        set centre {}
        foreach side [list $side_a $side_b] names [list $units_a $units_b] {
            set area 0.0
            set sum_x 0.0
            set sum_y 0.0
            set fingers 0
            set turns {}
            foreach layer $layers {
                set cover($layer) 0.0
            }
            foreach name $names {
                set turn [expr {[dict get $units $name flip] ? "FN" : "N"}]
                if {$turn ni $turns} {
                    lappend turns $turn
                }
                foreach gate [gates $name] {
                    lassign $gate x1 y1 x2 y2
                    set piece [expr {($x2 - $x1) * ($y2 - $y1)}]
                    set area [expr {$area + $piece}]
                    set sum_x [expr {$sum_x + $piece * ($x1 + $x2) / 2.0}]
                    set sum_y [expr {$sum_y + $piece * ($y1 + $y2) / 2.0}]
                    incr fingers
                    foreach layer $layers {
                        set cover($layer) [expr {$cover($layer) + [covered $layer $gate]}]
                    }
                }
            }
            if {$area <= 0} {
                error "matched group $group has no gate on side $side"
            }
            set x [expr {$sum_x / $area}]
            set y [expr {$sum_y / $area}]

            # Rounding leaves -0.000 on the axis otherwise
            if {abs($x) < 5e-4} { set x 0.0 }
            if {abs($y) < 5e-4} { set y 0.0 }
            lappend centre $x $y
            lappend lines [format "centroid %-10s %-8s %7d %9.3f %9.3f %9.3f  %s" \
                $group $side $fingers $area $x $y [join $turns ,]]
            foreach layer $layers {
                dict set covers $group $layer $side [expr {100.0 * $cover($layer) / $area}]
            }
        }
        lassign $centre xa ya xb yb
        dict set distances $group [expr {hypot($xa - $xb, $ya - $yb)}]
    }

    lappend lines "#" [format "# %-8s %-10s %11s" kind group distance_um]
    dict for {group distance} $distances {
        lappend lines [format "distance %-10s %11.3f" $group $distance]
    }

    lappend lines "#" [format "# %-8s %-10s %-6s %9s %9s" kind group layer side_a side_b]
    foreach entry $groups {
        lassign $entry group side_a units_a side_b units_b
        foreach layer $layers {
            lappend lines [format "cover    %-10s %-6s %9.3f %9.3f" $group $layer \
                [dict get $covers $group $layer $side_a] [dict get $covers $group $layer $side_b]]
        }
    }

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
