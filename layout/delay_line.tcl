# delay_line layout from the kit's device generators, written into build/layout by make layout

# Devices stand in rows with a channel of metal3 tracks, one a net, between each two rows.
# A terminal reaches its track upward on a metal2 riser or downward on a metal4 drop, so the
# two rows of a channel never cross, and metal4 spines join the channels of a net.

drc off
snap internal
load delay_line -force
box values 0 0 0 0

# device sizes, per finger width for the transistors
array set size {
    tail     {2 0.5}
    slow     {2.5 0.15}
    fast     {2.5 0.15}
    cascode  {4 0.15}
    slow_h   {2.25 0.15}
    fast_h   {2.5 0.15}
    cascode_h {4 0.15}
    load     {2p85 6.24}
    series   {5p73 2.34}
    load_h   {1p41 6.34}
    series_h {2p85 1.93}
    unit1    {2.625 0.5}
    unit2    {2.81 0.5}
    unit3    {3.02 0.5}
    unit4    {3.25 0.5}
    unit5    {2.79 0.5}
    unit6    {2.99 0.5}
    unit7    {3.22 0.5}
    unit_base {1.875 0.5}
    drive_p  {4 0.15}
    drive_n  {2 0.15}
    trim_unit {1 2}
    trim_switch {1 0.15}
    trim_ref {2 0.5}
    trim_mirror {2 1}
    logic_p  {0.84 0.15}
    logic_n  {0.42 0.15}
    decode_p3 {1.26 0.15}
    diode    {2 0.5}
    dummy    {3.5 0.15}
}

# finger counts, split across the axis where a pair is common-centroid
set fingers(tail) 54
set fingers(fast_tail) 48
set fingers(tail_h) 27
set fingers(fast_tail_h) 24
set fingers(slow) 9
set fingers(fast) 4
set fingers(cascode) 10
set fingers(slow_h) 5
set fingers(fast_h) 2
set fingers(cascode_h) 5

# internal units of 5 nm
proc u {um} {expr {int(round($um * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# generated cells, drawn once for each size
set made [dict create]

proc device_cell {kind params} {
    global made
    set key [list $kind $params]
    if {[dict exists $made $key]} {
        return [dict get $made $key]
    }
    set defaults [sky130::${kind}_defaults]
    set settings [dict merge $defaults $params]
    set name [magic::gencell_makecell sky130::$kind {*}$settings]
    writeall force $name
    dict set made $key [list $name [shape_of $name.mag]]
    return [dict get $made $key]
}

# contacts and ring of a generated cell, read back from its .mag
proc shape_of {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    set layer ""
    set strips {}
    set top {}
    set bottom {}
    set ring {}
    set xs {}
    set ys {}
    set res_top {}
    set res_bottom {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} { continue }
        if {$layer eq "checkpaint"} { continue }
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {$layer eq "viali"} {
            if {abs($y1 + $y2) <= 4 && $y2 - $y1 >= 40} {
                lappend strips [list $xc $y1 $y2]
            } elseif {$y2 - $y1 >= 60} {
                if {$yc > 0} { lappend res_top [list $xc $y1 $y2] } else { lappend res_bottom [list $xc $y1 $y2] }
            } elseif {$yc > 0} {
                lappend top [list $xc $yc]
            } else {
                lappend bottom [list $xc $yc]
            }
        } elseif {$layer eq "psubdiffcont" || $layer eq "nsubdiffcont"} {
            lappend ring [list $x1 $y1 $x2 $y2]
        }
    }
    set left 0
    set bar 0
    foreach piece $ring {
        lassign $piece x1 y1 x2 y2
        if {$x1 < $left} { set left $x1 }
        if {$y1 < $bar} { set bar $y1 }
    }
    return [dict create strips [lsort -integer -index 0 $strips] top $top bottom $bottom \
        res_top [lsort -integer -index 0 $res_top] res_bottom [lsort -integer -index 0 $res_bottom] \
        ring_left $left ring_bottom [expr {$bar + 17}] \
        x1 [tcl::mathfunc::min {*}$xs] x2 [tcl::mathfunc::max {*}$xs] \
        y1 [tcl::mathfunc::min {*}$ys] y2 [tcl::mathfunc::max {*}$ys]]
}

# a row entry: mos NAME KIND SIZE NF D G S B, unit NAME SIZE NF D G S (a bank unit in its
# bank's shared well), tap NAME NET, or res NAME SIZE NX TOPS BOTTOMS BODY
# every net carries + (up to the channel above) or - (down to the channel below)
proc prepare {entry} {
    global size
    set type [lindex $entry 0]
    if {$type eq "unit"} {
        lassign $entry type name key nf d g s
        lassign $size($key) width length
        lassign [device_cell sky130_fd_pr__pfet_01v8 [list w $width l $length nf $nf guard 0]] cell shape
        set gate_x [expr {[dict get $shape x1] - 40}]
        return [dict create entry $entry cell $cell shape $shape gate_x $gate_x body_x 0 well 1 \
            left [expr {$gate_x - 100}] right [dict get $shape x2] bottom [dict get $shape y1] top [dict get $shape y2]]
    }
    if {$type eq "tap"} {
        set shape [dict create x1 -95 x2 95 y1 -190 y2 190]
        return [dict create entry $entry cell "" shape $shape well 1 left -235 right 95 bottom -190 top 190]
    }
    if {$type eq "mos"} {
        lassign $entry type name kind key nf d g s b
        lassign $size($key) width length
        set found [device_cell sky130_fd_pr__${kind}_01v8 [list w $width l $length nf $nf guard 1]]
    } else {
        lassign $entry type name key nx tops bottoms b
        lassign $size($key) code length
        set found [device_cell sky130_fd_pr__res_high_po_$code [list l $length nx $nx]]
    }
    lassign $found cell shape
    set gate_x [expr {[dict get $shape ring_left] - 220}]
    set body_x [expr {[dict get $shape ring_left] - 70}]
    set left [expr {$gate_x - 70}]
    set right [expr {[dict get $shape x2] + 40}]
    set bottom [expr {[dict get $shape ring_bottom] - 60 - 60}]
    set record [dict create entry $entry cell $cell shape $shape gate_x $gate_x body_x $body_x \
        left $left right $right bottom [expr {min($bottom, [dict get $shape y1])}] top [dict get $shape y2]]
    return $record
}

# terminals of a placed device as {net direction x y}
proc terminals {record ox oy} {
    set entry [dict get $record entry]
    set shape [dict get $record shape]
    set found {}
    if {[lindex $entry 0] eq "tap"} {
        return [list [list [lindex $entry 2] $ox $oy]]
    }
    if {[lindex $entry 0] eq "unit"} {
        lassign $entry type name key nf d g s
        set strips [dict get $shape strips]
        lassign [lindex $strips 0] xc y1 y2
        lappend found [list $s [expr {$ox + $xc}] [expr {$oy + $y1 + 60}]]
        set last [expr {[llength $strips] - 1 - ([llength $strips] % 2)}]
        lassign [lindex $strips $last] xc y1 y2
        lappend found [list $d [expr {$ox + $xc}] [expr {$oy + $y2 - 60}]]
        lappend found [list $g {*}[gate_point $record $ox $oy [string index $g end]]]
        return $found
    }
    if {[lindex $entry 0] eq "mos"} {
        lassign $entry type name kind key nf d g s b
        set strips [dict get $shape strips]
        if {$nf == 1} {
            foreach strip $strips net [list $s $d] {
                lassign $strip xc y1 y2
                lappend found [list $net [expr {$ox + $xc}] [expr {$oy + ($y1 + $y2) / 2}]]
            }
        } else {
            # sources leave from the left end of their bar, drains from the right end of theirs
            lassign [lindex $strips 0] xc y1 y2
            lappend found [list $s [expr {$ox + $xc}] [expr {$oy + $y1 + 60}]]
            set last [expr {[llength $strips] - 1 - ([llength $strips] % 2)}]
            lassign [lindex $strips $last] xc y1 y2
            lappend found [list $d [expr {$ox + $xc + [drain_offset $strips]}] [expr {$oy + $y2 - 60}]]
        }
        lappend found [list $g {*}[gate_point $record $ox $oy [string index $g end]]]
    } else {
        lassign $entry type name key nx tops bottoms b
        foreach pad [dict get $shape res_top] net $tops {
            lassign $pad xc y1 y2
            lappend found [list $net [expr {$ox + $xc}] [expr {$oy + ($y1 + $y2) / 2}]]
        }
        foreach pad [dict get $shape res_bottom] net $bottoms {
            lassign $pad xc y1 y2
            lappend found [list $net [expr {$ox + $xc}] [expr {$oy + ($y1 + $y2) / 2}]]
        }
    }
    lappend found [list $b [expr {$ox + [dict get $record body_x]}] [expr {$oy + [dict get $shape ring_bottom] - 60}]]
    return $found
}

proc gate_point {record ox oy direction} {
    set shape [dict get $record shape]
    set x [expr {$ox + [dict get $record gate_x]}]
    set rows {}
    if {[llength [dict get $shape top]]} { lappend rows [lindex [dict get $shape top] 0 1] }
    if {[llength [dict get $shape bottom]]} { lappend rows [lindex [dict get $shape bottom] 0 1] }
    if {$direction eq "+"} {
        return [list $x [expr {$oy + [tcl::mathfunc::max {*}$rows]}]]
    }
    return [list $x [expr {$oy + [tcl::mathfunc::min {*}$rows]}]]
}

# with two fingers the drain strip sits next to both source strips, so its bar runs past
# the last strip and the drain leaves from there, clear of the source's drop
proc drain_offset {strips} {
    if {[llength $strips] != 3} { return 0 }
    return [expr {[lindex $strips 2 0] - [lindex $strips 1 0] + 120}]
}

# place a device with its origin at ox oy, then its gate straps and body tap
proc place {record ox oy} {
    set shape [dict get $record shape]
    set cell [dict get $record cell]
    set name [lindex [dict get $record entry] 1]

    # n-well tap of a shared well
    if {[lindex [dict get $record entry] 0] eq "tap"} {
        rect nsubdiff [expr {$ox - 55}] [expr {$oy - 150}] [expr {$ox + 55}] [expr {$oy + 150}]
        rect locali [expr {$ox - 17}] [expr {$oy - 136}] [expr {$ox + 17}] [expr {$oy + 136}]
        rect nsubdiffcont [expr {$ox - 17}] [expr {$oy - 120}] [expr {$ox + 17}] [expr {$oy + 120}]
        rect viali [expr {$ox - 17}] [expr {$oy - 17}] [expr {$ox + 17}] [expr {$oy + 17}]
        rect nwell [expr {$ox - 95}] [expr {$oy - 190}] [expr {$ox + 95}] [expr {$oy + 190}]
        return
    }
    set llx [expr {$ox + [dict get $shape x1]}]
    set lly [expr {$oy + [dict get $shape y1]}]
    box values $llx $lly $llx $lly
    getcell $cell
    identify $name

    # getcell lands off the box by a snapping step, so the instance is moved onto it
    select cell $name
    move to $llx $lly
    lassign [box values] gotx goty
    if {$gotx != $llx || $goty != $lly} {
        error "$name placed at $gotx $goty, not $llx $lly"
    }
    select clear

    # gate straps along each contact row, joined at the gate column
    set gx [expr {$ox + [dict get $record gate_x]}]
    set rows {}
    foreach side {top bottom} {
        set pads [dict get $shape $side]
        if {![llength $pads]} { continue }
        set y [expr {$oy + [lindex $pads 0 1]}]
        set xs {}
        foreach pad $pads { lappend xs [lindex $pad 0] }
        set far [expr {$ox + [tcl::mathfunc::max {*}$xs] + 29}]
        rect metal1 [expr {$gx - 23}] [expr {$y - 23}] $far [expr {$y + 23}]
        lappend rows $y
    }
    if {[llength $rows] == 2} {
        rect metal1 [expr {$gx - 23}] [lindex $rows 1] [expr {$gx + 23}] [lindex $rows 0]
    }

    # metal2 bars join the drain strips high and the source strips low
    set strips [dict get $shape strips]
    if {[llength $strips] > 2} {
        foreach parity {0 1} {
            set xs {}
            set k 0
            foreach strip $strips {
                lassign $strip xc y1 y2
                if {$k % 2 == $parity} {
                    set y [expr {$oy + ($parity ? $y2 - 60 : $y1 + 60)}]
                    via_up [expr {$ox + $xc}] $y
                    lappend xs [expr {$ox + $xc}]
                }
                incr k
            }
            set far [expr {[tcl::mathfunc::max {*}$xs] + ($parity ? [drain_offset $strips] : 0)}]
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 26}] [expr {$y - 32}] [expr {$far + 26}] [expr {$y + 32}]
        }
    }

    # body tap off the ring's lower left corner, where there is a ring
    if {[lindex [dict get $record entry] 0] eq "unit"} { return }
    set bx [expr {$ox + [dict get $record body_x]}]
    set bar [expr {$oy + [dict get $shape ring_bottom]}]
    set ring [expr {$ox + [dict get $shape ring_left]}]
    rect locali [expr {$bx - 17}] [expr {$bar - 17}] [expr {$ring + 34}] [expr {$bar + 17}]
    rect locali [expr {$bx - 17}] [expr {$bar - 60 - 17}] [expr {$bx + 17}] [expr {$bar + 17}]
    rect metal1 [expr {$bx - 26}] [expr {$bar - 60 - 32}] [expr {$bx + 26}] [expr {$bar - 60 + 32}]
    rect viali [expr {$bx - 17}] [expr {$bar - 60 - 17}] [expr {$bx + 17}] [expr {$bar - 60 + 17}]
}

# risers, drops and vias
proc via_up {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc riser {x y track} {
    via_up $x $y
    rect metal2 [expr {$x - 20}] $y [expr {$x + 20}] $track
    rect metal2 [expr {$x - 28}] [expr {$track - 37}] [expr {$x + 28}] [expr {$track + 37}]
    rect via2 [expr {$x - 28}] [expr {$track - 28}] [expr {$x + 28}] [expr {$track + 28}]
}

proc drop {x y track} {
    via_up $x $y
    rect metal2 [expr {$x - 28}] [expr {$y - 37}] [expr {$x + 28}] [expr {$y + 37}]
    rect metal3 [expr {$x - 33}] [expr {$y - 75}] [expr {$x + 33}] [expr {$y + 75}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal4 [expr {$x - 34}] [expr {$track - 34}] [expr {$x + 34}] [expr {$y + 34}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via3 [expr {$x - 32}] [expr {$track - 32}] [expr {$x + 32}] [expr {$track + 32}]
}

set pitch [u 1.0]
set spine_pitch [u 0.75]
set gap [u 0.6]

# a block: rows from the bottom, each row a left list and a right list mirrored about the axis
proc build_block {name rows x0 y0 {links {}}} {
    global pitch spine_pitch gap blocks
    load block_$name -force
    box values 0 0 0 0
    set prepared {}
    set widths {}
    set nets_of {}
    foreach row $rows {
        lassign $row left right
        set sides {}
        foreach part [list $left $right] {
            set records {}
            set width 0
            foreach entry $part {
                set record [prepare $entry]
                lappend records $record
                set width [expr {$width + [dict get $record right] - [dict get $record left] + $gap}]
            }
            lappend sides [list $records $width]
        }
        lappend prepared $sides
    }

    # channel nets, from each row's terminals at a trial origin
    set count [llength $rows]
    for {set c 0} {$c <= $count} {incr c} { set channel($c) {} }
    set r 0
    foreach sides $prepared {
        foreach side $sides {
            foreach record [lindex $side 0] {
                foreach term [terminals $record 0 0] {
                    set net [lindex $term 0]
                    set bare [string range $net 0 end-1]
                    set up [expr {[string index $net end] eq "+"}]
                    set c [expr {$up ? $r + 1 : $r}]
                    if {[lsearch -exact $channel($c) $bare] < 0} { lappend channel($c) $bare }
                    set from($c,$bare,[expr {$up ? "below" : "above"}]) 1
                }
            }
        }
        incr r
    }

    # nets that leave the block sideways through a channel, to a block beside it
    foreach link $links {
        lassign $link c net side level
        if {[lsearch -exact $channel($c) $net] < 0} { lappend channel($c) $net }
        set from($c,$net,[expr {$level eq "low" ? "below" : "above"}]) 1
    }

    # signals that rise from the row below take the lowest tracks and those that drop
    # from the row above the highest, so that their risers and drops stay short
    for {set c 0} {$c <= $count} {incr c} {
        set low {}
        set high {}
        set middle {}
        foreach net $channel($c) {
            set below [info exists from($c,$net,below)]
            set above [info exists from($c,$net,above)]
            if {[polarity $net] eq "" || ($below && $above)} {
                lappend middle $net
            } elseif {$below} {
                lappend low $net
            } else {
                lappend high $net
            }
        }
        set channel($c) [arrange $low $middle $high]
    }

    # spines for nets in more than one channel or shared with other blocks
    set seen [dict create]
    for {set c 0} {$c <= $count} {incr c} {
        foreach net $channel($c) { if {$net ne ""} { dict lappend seen $net $c } }
    }
    set spines {}
    dict for {net list} $seen {
        if {[llength $list] > 1 || [shared $net]} { lappend spines $net }
    }
    # signal spines on the axis between empty columns, quiet ones at both edges of the
    # block, so that the signal tracks that cross the axis stay short
    set centre [spaced $spines]
    set quiet {}
    foreach net [lsort $spines] {
        if {[polarity $net] eq ""} { lappend quiet $net }
    }
    set half [expr {([llength $quiet] + 1) / 2}]
    set outer_left [lrange $quiet 0 [expr {$half - 1}]]
    set outer_right [lrange $quiet $half end]
    set axis_gap [expr {[llength $centre] * $spine_pitch + 2 * $gap}]
    set half_left 0
    set half_right 0
    foreach sides $prepared {
        set half_left [expr {max($half_left, [lindex $sides 0 1])}]
        set half_right [expr {max($half_right, [lindex $sides 1 1])}]
    }
    set band_left [expr {[llength $outer_left] * $spine_pitch + $gap}]
    set band_right [expr {[llength $outer_right] * $spine_pitch + $gap}]
    set axis [expr {$x0 + $band_left + $half_left + $axis_gap / 2}]
    set spine_x [dict create]
    set k 0
    foreach net $centre {
        if {$net ne ""} {
            dict set spine_x $net [expr {$axis - $axis_gap / 2 + $gap + $spine_pitch / 2 + $k * $spine_pitch}]
        }
        incr k
    }
    set k 0
    foreach net $outer_left {
        dict set spine_x $net [expr {$x0 + $spine_pitch / 2 + $k * $spine_pitch}]
        incr k
    }
    set k 0
    foreach net $outer_right {
        dict set spine_x $net [expr {$axis + $axis_gap / 2 + $half_right + $gap + $spine_pitch / 2 + $k * $spine_pitch}]
        incr k
    }

    # rows and channels from the bottom
    set y $y0
    set track_y [dict create]
    set spans [dict create]
    set r 0
    set all_terms {}
    for {set c 0} {$c <= $count} {incr c} {
        set base $y
        set k 0
        foreach net $channel($c) {
            dict set track_y $c,$net [expr {$base + $pitch / 2 + $k * $pitch}]
            incr k
        }
        set y [expr {$base + max([u 2.0], [llength $channel($c)] * $pitch)}]
        if {$c == $count} { break }
        set sides [lindex $prepared $c]
        set low 0
        set high 0
        foreach side $sides {
            foreach record [lindex $side 0] {
                set low [expr {min($low, [dict get $record bottom])}]
                set high [expr {max($high, [dict get $record top])}]
            }
        }
        set oy [expr {$y - $low + [u 0.3]}]
        set x [expr {$axis - $axis_gap / 2}]
        set wells {}
        foreach record [lreverse [lindex $sides 0 0]] {
            set x [expr {$x - $gap - [dict get $record right]}]
            place $record $x $oy
            foreach term [terminals $record $x $oy] { lappend all_terms [list $c {*}$term] }
            if {[dict exists $record well]} { lappend wells [list left $record $x] }
            set x [expr {$x + [dict get $record left]}]
        }
        set x [expr {$axis + $axis_gap / 2}]
        foreach record [lindex $sides 1 0] {
            set x [expr {$x + $gap - [dict get $record left]}]
            place $record $x $oy
            foreach term [terminals $record $x $oy] { lappend all_terms [list $c {*}$term] }
            if {[dict exists $record well]} { lappend wells [list right $record $x] }
            set x [expr {$x + [dict get $record right]}]
        }

        # the units of each bank share one n-well, joined by a strip of minimum width
        # through their middles, since a well over the gaps too would add its area to the node
        foreach side {left right} {
            set xs {}
            foreach item $wells {
                lassign $item where record at
                if {$where ne $side} { continue }
                set shape [dict get $record shape]
                lappend xs [expr {$at + [dict get $shape x1]}] [expr {$at + [dict get $shape x2]}]
            }
            if {[llength $xs]} {
                rect nwell [tcl::mathfunc::min {*}$xs] [expr {$oy - 84}] [tcl::mathfunc::max {*}$xs] [expr {$oy + 84}]
            }
        }
        set y [expr {$oy + $high + [u 0.3]}]
    }
    set block_top $y

    # risers and drops to the tracks
    foreach term $all_terms {
        lassign $term r net x ty
        set bare [string range $net 0 end-1]
        if {[string index $net end] eq "+"} {
            set c [expr {$r + 1}]
            riser $x $ty [dict get $track_y $c,$bare]
        } else {
            set c $r
            drop $x $ty [dict get $track_y $c,$bare]
        }
        dict lappend spans $c,$bare $x
    }

    set right_edge [expr {$axis + $axis_gap / 2 + $half_right + $band_right}]
    set link_y [dict create]
    foreach link $links {
        lassign $link c net side level
        dict lappend spans $c,$net [expr {$side eq "left" ? $x0 : $right_edge}]
        dict set link_y $net [dict get $track_y $c,$net]
    }

    # tracks and spines
    global side_ports
    set reach [dict create]
    set marks [dict create]
    dict for {key xs} $spans {
        lassign [split $key ,] c net
        if {[dict exists $spine_x $net]} { lappend xs [dict get $spine_x $net] }
        set yt [dict get $track_y $key]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 40, $x1 + 160)}]
        rect metal3 $x1 [expr {$yt - 40}] $x2 [expr {$yt + 40}]
        if {[lsearch -exact $side_ports $net] >= 0 && ![dict exists $marks $net]} {
            dict set marks $net [list $x1 $yt]
        }
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            rect via3 [expr {$sx - 32}] [expr {$yt - 32}] [expr {$sx + 32}] [expr {$yt + 32}]
            dict lappend reach $net $yt
        }
    }
    dict for {net sx} $spine_x {
        set ys [dict get $reach $net]
        set bottom [tcl::mathfunc::min {*}$ys]
        set top [tcl::mathfunc::max {*}$ys]
        if {[shared $net]} { set top $block_top }
        rect metal4 [expr {$sx - 34}] [expr {$bottom - 34}] [expr {$sx + 34}] [expr {$top + 34}]
    }
    select top cell
    dict set blocks $name [dict create spine_x $spine_x top $block_top box [box values] \
        right $right_edge left $x0 links $link_y marks $marks]
    select clear
    return $right_edge
}

# positive signal nets first, then quiet nets, negative signal nets last and mirrored, so
# that no two halves of a differential signal run side by side
proc polarity {net} {
    if {[regexp {^[xnbc]\d([pn])$} $net -> side]} { return $side }
    return ""
}

proc by_polarity {nets} {
    set positive {}
    set negative {}
    foreach net [lsort $nets] {
        if {[polarity $net] eq "p"} { lappend positive $net } else { lappend negative $net }
    }
    return [concat $positive [lreverse $negative]]
}

# signals at both edges, with a quiet net or an empty track between any two of them
proc arrange {low middle high} {
    set quiet {}
    set mixed {}
    foreach net $middle {
        if {[polarity $net] eq ""} { lappend quiet $net } else { lappend mixed $net }
    }
    set result {}
    foreach net [by_polarity $low] {
        if {[llength $result]} {
            set quiet [lassign $quiet shield]
            lappend result $shield
        }
        lappend result $net
    }
    set top {}
    foreach net [lreverse [by_polarity $high]] {
        if {[llength $top]} {
            set quiet [lassign $quiet shield]
            set top [linsert $top 0 $shield]
        }
        set top [linsert $top 0 $net]
    }
    foreach net $mixed {
        if {[llength $result]} {
            set quiet [lassign $quiet shield]
            lappend result $shield
        }
        lappend result $net
    }
    if {[llength $result] && [llength $top] && ![llength $quiet]} {
        set quiet [list {}]
    }
    return [concat $result $quiet $top]
}

# signal spines, each between empty columns, positive ones left of negative ones
proc spaced {nets} {
    set result {}
    foreach net [by_polarity [lsort $nets]] {
        if {[polarity $net] eq ""} { continue }
        lappend result {} $net
    }
    set half [expr {[llength $result] / 2}]
    return [concat [lrange $result 0 [expr {$half - 1}]] {{}} [lrange $result $half end] {{}}]
}

proc ordered {nets} {
    set signals {}
    set quiet {}
    foreach net [lsort $nets] {
        if {[polarity $net] eq ""} { lappend quiet $net } else { lappend signals $net }
    }
    return [arrange $signals $quiet {}]
}

# nets that leave their block
proc shared {net} {
    global shared_nets
    return [expr {[lsearch -exact $shared_nets $net] >= 0}]
}

# tail rows, every finger the 2 um finger of the bias diode
proc tail_rows {half tail fast prefix} {
    global fingers
    set h [expr {$half ? "_h" : ""}]
    set rows {}
    foreach {left right} {1 2 3 4} {
        lappend rows [list \
            [list [list mos ${prefix}ts$left nfet tail $fingers(tail$h) $tail+ ib+ vss- vss-]] \
            [list [list mos ${prefix}ts$right nfet tail $fingers(tail$h) $tail+ ib+ vss- vss-]]]
    }
    lappend rows [list \
        [list [list mos ${prefix}tf1 nfet tail $fingers(fast_tail$h) $fast+ ib+ vss- vss-]] \
        [list [list mos ${prefix}tf2 nfet tail $fingers(fast_tail$h) $fast+ ib+ vss- vss-]]]
    return $rows
}

# cell rows: pairs, cascodes with the series resistors, loads
proc core_rows {half in_p in_n out_p out_n bs_p bs_n tail fast cs_p cs_n prefix} {
    global fingers
    set h [expr {$half ? "_h" : ""}]
    set rows {}
    lappend rows [list \
        [list [list mos ${prefix}sp1 nfet slow$h $fingers(slow$h) $bs_n+ $in_p+ $tail- vss-] \
              [list mos ${prefix}sn1 nfet slow$h $fingers(slow$h) $bs_p+ $in_n+ $tail- vss-] \
              [list mos ${prefix}fp1 nfet fast$h $fingers(fast$h) $out_p+ $in_p+ $fast- vss-] \
              [list mos ${prefix}fn1 nfet fast$h $fingers(fast$h) $out_n+ $in_n+ $fast- vss-]] \
        [list [list mos ${prefix}fn2 nfet fast$h $fingers(fast$h) $out_n+ $in_n+ $fast- vss-] \
              [list mos ${prefix}fp2 nfet fast$h $fingers(fast$h) $out_p+ $in_p+ $fast- vss-] \
              [list mos ${prefix}sn2 nfet slow$h $fingers(slow$h) $bs_p+ $in_n+ $tail- vss-] \
              [list mos ${prefix}sp2 nfet slow$h $fingers(slow$h) $bs_n+ $in_p+ $tail- vss-]]]
    lappend rows [list \
        [list [list mos ${prefix}cp1 nfet cascode$h $fingers(cascode$h) $out_p+ vdd+ $cs_p+ vss-] \
              [list mos ${prefix}cn1 nfet cascode$h $fingers(cascode$h) $out_n+ vdd+ $cs_n+ vss-] \
              [list res ${prefix}rs1 series$h 2 [list $cs_p+ $cs_n+] [list $bs_p- $bs_n-] vss-]] \
        [list [list res ${prefix}rs2 series$h 2 [list $cs_n+ $cs_p+] [list $bs_n- $bs_p-] vss-] \
              [list mos ${prefix}cn2 nfet cascode$h $fingers(cascode$h) $out_n+ vdd+ $cs_n+ vss-] \
              [list mos ${prefix}cp2 nfet cascode$h $fingers(cascode$h) $out_p+ vdd+ $cs_p+ vss-]]]
    lappend rows [list \
        [list [list res ${prefix}rl1 load$h 2 [list vdd+ vdd+] [list $out_p- $out_n-] vss-]] \
        [list [list res ${prefix}rl2 load$h 2 [list vdd+ vdd+] [list $out_n- $out_p-] vss-]]]
    return $rows
}

# one bank: units on its node, and drivers whose low rail is the slow tail
proc bank_units {node prefix toward} {
    set away [expr {$toward eq "+" ? "-" : "+"}]
    # a well tap every few units keeps each unit within the latch-up distance of one
    set list [list [list tap ${prefix}tap0 $node$toward]]
    set counts {1 4 2 4 3 4 4 4 5 5 6 5 7 5}
    foreach {k nf} $counts {
        lappend list [list unit ${prefix}u$k unit$k $nf $node$toward ${prefix}g$k$away $node$toward]
        if {$k == 3 || $k == 6} { lappend list [list tap ${prefix}tap$k $node$toward] }
    }
    lappend list [list unit ${prefix}ub unit_base 16 $node$toward vdd$away $node$toward]
    lappend list [list tap ${prefix}tap $node$toward]
    return $list
}

proc bank_drivers {off prefix toward} {
    set away [expr {$toward eq "+" ? "-" : "+"}]
    set list {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend list [list mos ${prefix}gp$k pfet drive_p 4 ${prefix}g$k$toward sel$k$away vdd$away vdd$away]
        lappend list [list mos ${prefix}gn$k nfet drive_n 2 ${prefix}g$k$toward sel$k$away $off$away vss$away]
    }
    return $list
}

# drivers, units, units, drivers, so that one channel carries each node for both banks
proc bank_rows {left_node right_node off left_prefix right_prefix second_left second_right} {
    set rows [list \
        [list [bank_drivers $off $left_prefix +] [lreverse [bank_drivers $off $right_prefix +]]] \
        [list [bank_units $left_node $left_prefix +] [lreverse [bank_units $right_node $right_prefix +]]]]
    if {$second_left ne ""} {
        lappend rows \
            [list [bank_units $left_node $second_left -] [lreverse [bank_units $right_node $second_right -]]] \
            [list [bank_drivers $off $second_left -] [lreverse [bank_drivers $off $second_right -]]]
    }
    return $rows
}

# trim mirror: w = 1 um units point-symmetric about the array centre with their diode,
# then reference and steering. the units stay single devices because the model
# sizes a device by its total width.
set trim_half {b4 b3 b4 dio b4 b2 b4 b0 dio b4 b1 dio b3 b4 b3 b4 dio b2 b4 dio b3}

proc trim_rows {up down bits prefix} {
    global trim_half
    set mirrored [lreverse [lreplace $trim_half 7 7 fix]]
    set order [concat $trim_half $mirrored]
    set rows {}
    set n 0
    for {set r 0} {$r < 3} {incr r} {
        set sides {}
        foreach side {0 1} {
            set list {}
            for {set c 0} {$c < 7} {incr c} {
                set kind [lindex $order [expr {14 * $r + 7 * $side + $c}]]
                switch -- $kind {
                    dio { set drain ${prefix}ngate }
                    fix { set drain $down }
                    default { set drain ${prefix}unit[string index $kind 1] }
                }
                lappend list [list mos ${prefix}t$n nfet trim_unit 1 $drain+ ${prefix}ngate+ vss- vss-]
                incr n
            }
            lappend sides $list
        }
        lappend rows $sides
    }
    set steer_left [list \
        [list mos ${prefix}ref nfet trim_ref 4 ${prefix}pgate+ ib+ vss+ vss+] \
        [list mos ${prefix}pd pfet trim_mirror 8 ${prefix}pgate+ ${prefix}pgate+ vdd+ vdd+] \
        [list mos ${prefix}po pfet trim_mirror 8 ${prefix}ngate- ${prefix}pgate+ vdd+ vdd+]]
    set down_switches {}
    set up_switches {}
    for {set k 0} {$k < 5} {incr k} {
        set bit [lindex $bits [expr {4 - $k}]]
        lappend steer_left [list mos ${prefix}ip$k pfet logic_p 1 ${prefix}bitb$k+ $bit+ vdd+ vdd+]
        lappend steer_left [list mos ${prefix}in$k nfet logic_n 1 ${prefix}bitb$k+ $bit+ vss+ vss+]
        lappend up_switches [list mos ${prefix}su$k nfet trim_switch 1 $up+ $bit+ ${prefix}unit$k- vss+]
        lappend down_switches [list mos ${prefix}sd$k nfet trim_switch 1 $down+ ${prefix}bitb$k+ ${prefix}unit$k- vss+]
    }
    set steer_right [concat $down_switches $up_switches]
    lappend rows [list $steer_left $steer_right]
    return $rows
}

# shared bank decoder, one row of pull-ups and one of pull-downs
proc decoder_rows {} {
    set pull_up [list \
        {mos d1a pfet decode_p3 1 d1a+ bank_0+ vdd- vdd-} \
        {mos d1b pfet decode_p3 1 d1b+ bank_1+ d1a- vdd-} \
        {mos d1c pfet decode_p3 1 sel1+ bank_2+ d1b- vdd-} \
        {mos d2a pfet logic_p 1 d2a+ bank_1+ vdd- vdd-} \
        {mos d2b pfet logic_p 1 sel2+ bank_2+ d2a- vdd-} \
        {mos d3a pfet logic_p 1 d3a+ bank_2+ vdd- vdd-} \
        {mos d3b pfet logic_p 1 sel3+ bank_1+ d3a- vdd-} \
        {mos d3c pfet logic_p 1 sel3+ bank_0+ d3a- vdd-} \
        {mos d4a pfet logic_p 1 sel4+ bank_2+ vdd- vdd-} \
        {mos d5a pfet logic_p 1 sel5+ bank_2+ vdd- vdd-} \
        {mos d5b pfet logic_p 1 d5a+ bank_1+ vdd- vdd-} \
        {mos d5c pfet logic_p 1 sel5+ bank_0+ d5a- vdd-} \
        {mos d6a pfet logic_p 1 sel6+ bank_2+ vdd- vdd-} \
        {mos d6b pfet logic_p 1 sel6+ bank_1+ vdd- vdd-} \
        {mos d7a pfet logic_p 1 sel7+ bank_2+ vdd- vdd-} \
        {mos d7b pfet logic_p 1 sel7+ bank_1+ vdd- vdd-} \
        {mos d7c pfet logic_p 1 sel7+ bank_0+ vdd- vdd-}]
    set pull_down [list \
        {mos d1d nfet logic_n 1 sel1+ bank_0+ vss- vss-} \
        {mos d1e nfet logic_n 1 sel1+ bank_1+ vss- vss-} \
        {mos d1f nfet logic_n 1 sel1+ bank_2+ vss- vss-} \
        {mos d2c nfet logic_n 1 sel2+ bank_1+ vss- vss-} \
        {mos d2d nfet logic_n 1 sel2+ bank_2+ vss- vss-} \
        {mos d3d nfet logic_n 1 sel3+ bank_2+ vss- vss-} \
        {mos d3e nfet logic_n 1 sel3+ bank_1+ d3b- vss-} \
        {mos d3f nfet logic_n 1 d3b+ bank_0+ vss- vss-} \
        {mos d4b nfet logic_n 1 sel4+ bank_2+ vss- vss-} \
        {mos d5d nfet logic_n 1 sel5+ bank_2+ d5b- vss-} \
        {mos d5e nfet logic_n 1 d5b+ bank_1+ vss- vss-} \
        {mos d5f nfet logic_n 1 d5b+ bank_0+ vss- vss-} \
        {mos d6c nfet logic_n 1 sel6+ bank_2+ d6a- vss-} \
        {mos d6d nfet logic_n 1 d6a+ bank_1+ vss- vss-} \
        {mos d7d nfet logic_n 1 sel7+ bank_2+ d7a- vss-} \
        {mos d7e nfet logic_n 1 d7a+ bank_1+ d7b- vss-} \
        {mos d7f nfet logic_n 1 d7b+ bank_0+ vss- vss-}]
    return [list \
        [list [lrange $pull_down 0 8] [lrange $pull_down 9 end]] \
        [list [lrange $pull_up 0 8] [lrange $pull_up 9 end]]]
}

# a cell stacked upside down above the one that drives it, so that the link between
# them is a short spine: rows in reverse order, every terminal turned the other way
proc turn {net} {
    return [string range $net 0 end-1][expr {[string index $net end] eq "+" ? "-" : "+"}]
}

proc flipped {rows} {
    set result {}
    foreach row [lreverse $rows] {
        set sides {}
        foreach side $row {
            set list {}
            foreach entry $side {
                switch -- [lindex $entry 0] {
                    mos {
                        lassign $entry type name kind key nf d g s b
                        lappend list [list mos $name $kind $key $nf [turn $d] [turn $g] [turn $s] [turn $b]]
                    }
                    unit {
                        lassign $entry type name key nf d g s
                        lappend list [list unit $name $key $nf [turn $d] [turn $g] [turn $s]]
                    }
                    tap {
                        lassign $entry type name net
                        lappend list [list tap $name [turn $net]]
                    }
                    res {
                        lassign $entry type name key nx tops bottoms b
                        lappend list [list res $name $key $nx [lmap net $bottoms {turn $net}] [lmap net $tops {turn $net}] [turn $b]]
                    }
                }
            }
            lappend sides $list
        }
        lappend result $sides
    }
    return $result
}

# add devices at the outer ends of a row
proc widen {rows index left right} {
    lassign [lindex $rows $index] old_left old_right
    return [lreplace $rows $index $index [list [concat $left $old_left] [concat $old_right $right]]]
}

# the signal ports are labelled on their own tracks, the rest on the shared channel
set side_ports {x0p x0n x2p x2n}
set ports {bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0 vdd vss ib}
set shared_nets [ordered [concat $ports {sel1 sel2 sel3 sel4 sel5 sel6 sel7}]]
set blocks [dict create]

# first spacing: apc1, with the bias diode beside its tails, and apc2 above it
set lower [concat \
    [tail_rows 0 t1 f1 a1] \
    [trim_rows b1n b1p {trim_4 trim_3 trim_2 trim_1 trim_0} m1a] \
    [trim_rows b1n b1p {trim_4 trim_3 trim_2 trim_1 trim_0} m1b] \
    [bank_rows b1p b1n t1 k1pa k1na k1pb k1nb] \
    [core_rows 0 x0p x0n n1p n1n b1p b1n t1 f1 c1p c1n a1]]
set lower [widen $lower 0 {} [list {mos xdiode nfet diode 4 ib+ ib+ vss- vss-}]]
set upper [concat \
    [tail_rows 0 t2 f2 a2] \
    [bank_rows b2p b2n t2 k2pa k2na k2pb k2nb] \
    [core_rows 0 n1p n1n x1p x1n b2p b2n t2 f2 c2p c2n a2]]
set seam [llength $lower]
set x [build_block first [concat $lower [flipped $upper]] 0 0 [list [list $seam x1p right low] [list $seam x1n right high]]]

# second spacing: half cells, the trim copy with its outputs crossed, apc4 with the dummy input above apc3
set lower [concat \
    [tail_rows 1 t3 f3 a3] \
    [trim_rows b3p b3n {trim_4 trim_3 trim_2 trim_1 trim_0} m3] \
    [bank_rows b3p b3n t3 k3p k3n {} {}] \
    [core_rows 1 x1p x1n n3p n3n b3p b3n t3 f3 c3p c3n a3]]
set upper [concat \
    [tail_rows 1 t4 f4 a4] \
    [bank_rows b4p b4n t4 k4p k4n {} {}] \
    [core_rows 1 n3p n3n x2p x2n b4p b4n t4 f4 c4p c4n a4]]
set upper [widen $upper 0 [list {mos dmt nfet tail 8 dtail+ ib+ vss- vss-}] {}]
lassign [lindex $upper end] loads_left loads_right
set upper [lreplace $upper end end [list \
    [concat $loads_left [list {mos dmp nfet dummy 1 vdd+ x2p- dtail- vss-}]] \
    [concat [list {mos dmn nfet dummy 1 vdd+ x2n- dtail- vss-}] $loads_right]]]
set seam [llength $lower]
set x [build_block second [concat $lower [flipped $upper]] [expr {$x + [u 4]}] 0 [list [list $seam x1p left low] [list $seam x1n left high]]]

set x [build_block decode [decoder_rows] [expr {$x + [u 4]}] 0]

# blocks placed with their tops aligned, except the second column, which lines its x1
# tracks up with the first column's, and the shared channel above all of them
load delay_line -force
set top 0
dict for {name block} $blocks { set top [expr {max($top, [dict get $block top])}] }
set shifts [dict create]
dict for {name block} $blocks { dict set shifts $name [expr {$top - [dict get $block top]}] }
set first_y [expr {[dict get $blocks first links x1p] + [dict get $shifts first]}]
dict set shifts second [expr {$first_y - [dict get $blocks second links x1p]}]
if {[dict get $blocks first links x1n] - [dict get $blocks first links x1p] != [dict get $blocks second links x1n] - [dict get $blocks second links x1p]} {
    error "the x1 tracks of the two columns do not line up"
}
set top 0
dict for {name block} $blocks { set top [expr {max($top, [dict get $block top] + [dict get $shifts $name])}] }
dict for {name block} $blocks {
    lassign [dict get $block box] llx lly
    set shift [dict get $shifts $name]
    box values $llx [expr {$lly + $shift}] $llx [expr {$lly + $shift}]
    getcell block_$name
    identify $name
    select cell $name
    move to $llx [expr {$lly + $shift}]
    select clear
}

# signal ports on the first track that each reaches
dict for {name block} $blocks {
    dict for {net mark} [dict get $block marks] {
        lassign $mark x y
        set y [expr {$y + [dict get $shifts $name]}]
        box values [expr {$x + 40}] [expr {$y - 40}] [expr {$x + 240}] [expr {$y + 40}]
        label $net center metal3
        port make
    }
}

# x1 between the columns, labelled where it crosses
foreach net {x1p x1n} {
    set y [expr {[dict get $blocks first links $net] + [dict get $shifts first]}]
    set x1 [expr {[dict get $blocks first right] - 40}]
    set x2 [expr {[dict get $blocks second left] + 40}]
    rect metal3 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
    box values [expr {$x1 + 80}] [expr {$y - 40}] [expr {$x1 + 280}] [expr {$y + 40}]
    label $net center metal3
    port make
}

# shared channel above the blocks, ports labelled on its tracks
set base [expr {$top + [u 1.0]}]
set k 0
foreach net $shared_nets {
    set xs {}
    dict for {name block} $blocks {
        set spine_x [dict get $block spine_x]
        if {[dict exists $spine_x $net]} { lappend xs [dict get $spine_x $net] }
    }
    if {![llength $xs]} { continue }
    set yt [expr {$base + $pitch / 2 + $k * $pitch}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 40, $x1 + [u 2])}]
    rect metal3 $x1 [expr {$yt - 40}] $x2 [expr {$yt + 40}]
    dict for {name block} $blocks {
        set spine_x [dict get $block spine_x]
        if {![dict exists $spine_x $net]} { continue }
        set sx [dict get $spine_x $net]
        set low [expr {[dict get $block top] + [dict get $shifts $name]}]
        rect metal4 [expr {$sx - 34}] $low [expr {$sx + 34}] [expr {$yt + 34}]
        rect via3 [expr {$sx - 32}] [expr {$yt - 32}] [expr {$sx + 32}] [expr {$yt + 32}]
    }
    if {[lsearch -exact $ports $net] >= 0} {
        box values $x1 [expr {$yt - 40}] [expr {$x1 + [u 1]}] [expr {$yt + 40}]
        label $net center metal3
        port make
    }
    incr k
}

select top cell
writeall force delay_line
gds write delay_line.gds
puts "layout done, box [box values]"
quit -noprompt
