namespace eval chopper {
    # DEVICES
    variable switch_w 1.0
    variable dummy_w 0.5
    variable gate_l 0.45

    # GENERATOR GEOMETRY (from a finger's centre)
    variable pad_inner 0.315        ;# inner edge of a source or drain Metal2 pad
    variable pad_outer 0.565        ;# outer edge of a source or drain Metal1 pad
    variable pad_edge 0.515         ;# outer edge of a source or drain Metal2 pad
    variable pad_half {0.5 0.22 1.0 0.47}
    variable bar_reach {0.15 0.05}  ;# dummy short, from the row centre away from and towards the gate
    variable gate_reach 0.6         ;# row centre to a point inside every gate pad

    # FLOORPLAN
    variable width 21.0
    variable rail 3.0
    variable pitch 1.34
    variable first_column 3.1
    variable columns 13
    variable nmos_y 2.6             ;# the PMOS row mirrors it below the north edge

    # RINGS
    variable ring 0.3
    variable ring_side 0.25         ;# diffusion to ring
    variable ring_reach 1.01        ;# row centre to ring, above and below
    variable ring_corner 0.4        ;# contacts stop short of each corner
    variable contact_w 0.16
    variable well_margin 0.62
    variable tie_pad 0.4            ;# Metal2 of a rail tie, for the minimum area

    # TRACKS, bottom to top on Metal3
    # Each row has its own pair of phase tracks, so that the gate columns stay out of the middle,
    # where the b straps run.
    variable tracks {ph ph_b vss b_p a_p a_n b_n avdd ph ph_b}
    variable track_gaps {0.56 0.56 1.2 1.2 0.8 1.2 1.2 0.56 0.56}  ;# centre to centre, upwards
    variable track_y0 3.44
    variable phase_w 0.3
    variable track_w 0.2
    variable strap_w 0.2
    variable gate_strap_w 0.23
    variable gate_stub 0.65         ;# shortest gate column, for the minimum Metal2 area
    variable via 0.2
    variable via_pad 0.3

    # PINS
    variable pin 1.0
    variable pin_pitch 3.0
    variable riser_x 1.3
    variable riser_clear 0.35       ;# east phase riser to the b pins
    variable stub_top 1.5

    # SWITCH UNITS, west to east: unit, a-side net, b-side net, phase that closes it, other phase
    # Each unit closes on the phase its western neighbour opens on, so that the NMOS and PMOS
    # gates that share a column are on one net.
    variable units {
        1 a_p b_p ph   ph_b
        3 a_p b_n ph_b ph
        2 a_n b_n ph   ph_b
        4 a_n b_p ph_b ph
    }

    variable height [expr {2 * $track_y0 + [tcl::mathop::+ {*}$track_gaps]}]
    variable pmos_y [expr {$height - $nmos_y}]
}

# HELPERS
proc chopper::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc chopper::rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc chopper::via_at {layer x y} {
    variable via
    variable via_pad
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3}} $layer]
    set h [expr {$via_pad / 2.0}]
    foreach metal $metals {
        rect $metal [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$via / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc chopper::column {index} {
    variable first_column
    variable pitch
    return [expr {$first_column + $index * $pitch}]
}

proc chopper::gap {index} {
    variable pitch
    return [expr {[column $index] + $pitch / 2.0}]
}

# A phase has a track for each row: the NMOS row takes the lower one, the PMOS row the upper one.
proc chopper::track_y {name {row nmos}} {
    variable tracks
    set found [lsearch -all -exact $tracks $name]
    if {$found eq ""} {error "no track $name"}
    return [track_at [lindex $found [expr {$row eq "nmos" ? 0 : "end"}]]]
}

proc chopper::track_at {index} {
    variable track_gaps
    variable track_y0
    return [expr {$track_y0 + [tcl::mathop::+ 0 {*}[lrange $track_gaps 0 [expr {$index - 1}]]]}]
}

proc chopper::pin_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc chopper::move_by {dx dy} {
    if {$dx != 0} {move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]}
    if {$dy != 0} {move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]}
}

# One finger, placed by the centre of its diffusion. NMOS gates face up and PMOS gates down,
# towards the tracks between the rows.
proc chopper::device {type name w x y} {
    variable gate_l
    box values 0 0 0 0
    if {$type eq "nmos"} {
        magic::gencell sg13g2::sg13_hv_nmos $name w $w l $gate_l nf 1 guard 0 topc 1 botc 0
    } else {
        magic::gencell sg13g2::sg13_hv_pmos $name w $w l $gate_l nf 1 guard 0 topc 0 botc 1
    }
    goto $name/D
    lassign [box values] drain_x drain_y
    goto $name/S
    lassign [box values] source_x source_y
    set dx [snap [expr {$x - ($drain_x + $source_x) / 2.0}]]
    set dy [snap [expr {$y - ($drain_y + $source_y) / 2.0}]]
    select cell $name
    move_by $dx $dy
    select clear
}

# Metal2 joining the facing pads of two fingers in a gap, and the foot of the strap that leaves it.
# The strap is widened over the full height of the wider finger's pad to leave no notch.
proc chopper::merge {left y wide_side} {
    variable pitch
    variable pad_inner
    variable pad_half
    variable strap_w
    variable switch_w
    variable dummy_w
    set x1 [expr {[column $left] + $pad_inner}]
    set x2 [expr {[column $left] + $pitch - $pad_inner}]
    set narrow [dict get $pad_half $dummy_w]
    set wide [dict get $pad_half $switch_w]
    rect metal2 $x1 [expr {$y - $narrow}] $x2 [expr {$y + $narrow}]
    set strap_x [gap $left]
    if {$wide_side eq "right"} {
        set x1 [expr {$strap_x - $strap_w / 2.0}]
    } else {
        set x2 [expr {$strap_x + $strap_w / 2.0}]
    }
    rect metal2 $x1 [expr {$y - $wide}] $x2 [expr {$y + $wide}]
}

proc chopper::riser {x y1 y2} {
    variable strap_w
    set h [expr {$strap_w / 2.0}]
    rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# The b net joins the rows straight up its gap. The a net leaves the NMOS row one gap west of
# it and enters the PMOS row one gap east, and its own track carries it across, so neither net
# needs Metal1 between the rows.
proc chopper::straps {base a b} {
    variable nmos_y
    variable pmos_y
    variable via_pad
    set p [expr {$via_pad / 2.0}]
    set x [gap [expr {$base + 1}]]
    riser $x $nmos_y $pmos_y
    via_at via2 $x [track_y $b]
    set y [track_y $a]
    set x [gap $base]
    riser $x $nmos_y [expr {$y + $p}]
    via_at via2 $x $y
    set x [gap [expr {$base + 2}]]
    riser $x [expr {$y - $p}] $pmos_y
    via_at via2 $x $y
}

# Tap ring of four sides under full-width Metal1, contacts clear of the corners.
proc chopper::ring {diffusion contact x1 y1 x2 y2} {
    variable ring
    variable ring_corner
    variable contact_w
    set m [expr {($ring - $contact_w) / 2.0}]
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + $ring}] $x1 [expr {$y2 - $ring}] $x2 $y2] {
        rect $diffusion $a1 $b1 $a2 $b2
        rect metal1 $a1 $b1 $a2 $b2
        rect $contact [expr {$a1 + $ring_corner}] [expr {$b1 + $m}] [expr {$a2 - $ring_corner}] [expr {$b2 - $m}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 [expr {$x1 + $ring}] $y2 [expr {$x2 - $ring}] $y1 $x2 $y2] {
        rect $diffusion $a1 $b1 $a2 $b2
        rect metal1 $a1 $b1 $a2 $b2
        rect $contact [expr {$a1 + $m}] [expr {$b1 + $ring_corner}] [expr {$a2 - $m}] [expr {$b2 - $ring_corner}]
    }
}

proc chopper::rail_tie {x y} {
    variable tie_pad
    via_at via1 $x $y
    via_at via2 $x $y
    set h [expr {$tie_pad / 2.0}]
    rect metal2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc draw_chopper {} {
    namespace eval chopper {
        load chopper
        set pins {}

        # SWITCH UNITS
        set phase {}
        set position 0
        foreach {unit a b on off} $units {
            set base [expr {3 * $position}]
            device nmos MDN${unit}A $dummy_w [column $base] $nmos_y
            device nmos MN$unit $switch_w [column [expr {$base + 1}]] $nmos_y
            device nmos MDN${unit}B $dummy_w [column [expr {$base + 2}]] $nmos_y
            device pmos MDP${unit}B $dummy_w [column [expr {$base + 1}]] $pmos_y
            device pmos MP$unit $switch_w [column [expr {$base + 2}]] $pmos_y
            device pmos MDP${unit}A $dummy_w [column [expr {$base + 3}]] $pmos_y

            # dummy shorts
            # They are on Metal2 and keep clear of the gate via. Metal1 would add to the signal
            # nets' Metal1, which the extraction books as one dummy's source area.
            lassign $bar_reach away toward
            foreach {index y sign} [list $base $nmos_y 1 [expr {$base + 2}] $nmos_y 1 \
                                        [expr {$base + 1}] $pmos_y -1 [expr {$base + 3}] $pmos_y -1] {
                set x [column $index]
                set y1 [expr {$y - $sign * $away}]
                set y2 [expr {$y + $sign * $toward}]
                rect metal2 [expr {$x - $pad_edge}] [expr {min($y1, $y2)}] [expr {$x + $pad_edge}] [expr {max($y1, $y2)}]
            }

            # row joints
            merge $base $nmos_y right
            merge [expr {$base + 1}] $nmos_y left
            merge [expr {$base + 1}] $pmos_y right
            merge [expr {$base + 2}] $pmos_y left

            straps $base $a $b

            # shield ties
            set x [gap [expr {$base + 2}]]
            set ring_y [expr {$nmos_y + $ring_reach + $ring / 2.0}]
            via_at via1 $x $ring_y
            via_at via2 $x [track_y vss]
            rect metal2 [expr {$x - $strap_w / 2.0}] $ring_y [expr {$x + $strap_w / 2.0}] [track_y vss]
            set x [gap $base]
            set ring_y [expr {$pmos_y - $ring_reach - $ring / 2.0}]
            via_at via1 $x $ring_y
            via_at via2 $x [track_y avdd]
            rect metal2 [expr {$x - $strap_w / 2.0}] [track_y avdd] [expr {$x + $strap_w / 2.0}] $ring_y

            lappend phase $off $on $off
            incr position
        }
        lappend phase $on

        # GATE COLUMNS
        # Each column stops at its phase track next to the row.
        set last [expr {$columns - 1}]
        set h [expr {$gate_strap_w / 2.0}]
        set p [expr {$via_pad / 2.0}]
        for {set index 0} {$index < $columns} {incr index} {
            set x [column $index]
            set net [lindex $phase $index]
            set low [track_y $net nmos]
            set high [track_y $net pmos]
            if {$index < $last} {
                set y1 [expr {$nmos_y + $gate_reach}]
                rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {max($low + $p, $y1 + $gate_stub)}]
                via_at via2 $x $low
            }
            if {$index > 0} {
                set y2 [expr {$pmos_y - $gate_reach}]
                rect metal2 [expr {$x - $h}] [expr {min($high - $p, $y2 - $gate_stub)}] [expr {$x + $h}] $y2
                via_at via2 $x $high
            }
        }

        # PHASE PINS
        # A riser at each end joins the two tracks of one phase. The east one keeps a column's
        # width off the last a strap and meets the last column at its upper track. The west one
        # serves the lowest track.
        set east_phase [lindex $phase $last]
        set west_phase [lindex $tracks 0]
        if {$east_phase eq $west_phase} {error "both phase risers on $west_phase"}
        set x [column $last]
        rect metal2 [expr {$x - $pin / 2.0}] 0 [expr {$x + $pin / 2.0}] $stub_top
        dict set pins $east_phase [list metal2 [expr {$x - $pin / 2.0}] 0 [expr {$x + $pin / 2.0}] $pin]
        set x [expr {$width - $pin - $riser_clear}]
        set y [track_y $east_phase pmos]
        riser $x 0 [expr {$y + $p}]
        rect metal2 [column $last] [expr {$y - $p}] $x [expr {$y + $p}]
        foreach y [list [track_y $east_phase nmos] $y] {
            via_at via2 $x $y
        }
        rect metal2 $riser_x 0 [expr {$riser_x + $pin}] $stub_top
        dict set pins $west_phase [list metal2 $riser_x 0 [expr {$riser_x + $pin}] $pin]
        set x [expr {$riser_x + $pin / 2.0}]
        set y [track_y $west_phase pmos]
        riser $x 0 [expr {$y + $p}]
        foreach y [list [track_y $west_phase nmos] $y] {
            via_at via2 $x $y
        }

        # TRACKS
        # The a tracks run from their pins to the last a strap, the b tracks from the first b strap
        # to their pins. Both of a pair have the same length.
        set edge [expr {$pin / 2.0 - $via_pad / 2.0}]
        set a_end [expr {[gap [expr {$columns - 2}]] + $p}]
        set b_start [expr {[gap 1] - $p}]
        foreach net $tracks index [lsearch -all $tracks *] {
            set y [track_at $index]
            switch -glob $net {
                a_* {set x1 $edge; set x2 $a_end; set w $track_w}
                b_* {set x1 $b_start; set x2 [expr {$width - $edge}]; set w $track_w}
                ph* {set x1 $pin; set x2 [expr {$width - $pin}]; set w $phase_w}
                default {set x1 $pin; set x2 [expr {$width - $pin}]; set w $track_w}
            }
            rect metal3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
        }

        # SIDE PINS
        # Each pair of pins sits symmetrically about its pair of tracks, so p and n see the same
        # length of Metal3.
        foreach {low high x} [list a_p a_n [expr {$pin / 2.0}] b_p b_n [expr {$width - $pin / 2.0}]] {
            set middle [expr {([track_y $low] + [track_y $high]) / 2.0}]
            foreach net [list $low $high] sign {-1 1} {
                set y [expr {$middle + $sign * $pin_pitch / 2.0}]
                set track [track_y $net]
                set x1 [expr {$x < $width / 2.0 ? 0 : $width - $pin}]
                dict set pins $net [list metal2 $x1 [expr {$y - $pin / 2.0}] [expr {$x1 + $pin}] [expr {$y + $pin / 2.0}]]
                via_at via2 $x $y
                set p [expr {$via_pad / 2.0}]
                rect metal3 [expr {$x - $p}] [expr {min($y, $track) - $p}] \
                    [expr {$x + $p}] [expr {max($y, $track) + $p}]
            }
        }

        # GUARD RINGS
        set reach [expr {$pad_outer + $ring_side + $ring}]
        set x1 [expr {[column 0] - $reach}]
        set x2 [expr {[column [expr {$columns - 2}]] + $reach}]
        ring hvpsubdiff hvpsubdiffcont $x1 [expr {$nmos_y - $ring_reach - $ring}] \
            $x2 [expr {$nmos_y + $ring_reach + $ring}]
        set x1 [expr {[column 1] - $reach}]
        set x2 [expr {[column $last] + $reach}]
        set y1 [expr {$pmos_y - $ring_reach - $ring}]
        set y2 [expr {$pmos_y + $ring_reach + $ring}]
        ring hvnsubdiff hvnsubdiffcont $x1 $y1 $x2 $y2
        rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
            [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]

        # RAILS
        set vss_y [expr {$nmos_y - $ring_reach - $ring / 2.0}]
        set avdd_y [expr {$pmos_y + $ring_reach + $ring / 2.0}]
        for {set position 0} {$position < [llength $units] / 5} {incr position} {
            rail_tie [column [expr {3 * $position + 1}]] $vss_y
            rail_tie [column [expr {3 * $position + 2}]] $avdd_y
        }
        dict set pins vss [list metal3 0 0 $width $rail]
        dict set pins avdd [list metal3 0 [expr {$height - $rail}] $width $height]

        # PORTS, in the schematic's order
        foreach net {avdd vss a_p a_n b_p b_n ph ph_b} {
            pin_label $net {*}[dict get $pins $net]
        }
    }
}
