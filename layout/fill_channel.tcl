foreach part {chopper chop_ota fill_mux} {
    source [file join $::env(LAYOUT_DIR) $part.tcl]
}

namespace eval channel {
    # SIZES
    variable channel_margin 4.0       ;# port stubs west and east of the cells
    variable cell_gap 10.0            ;# between two cells, room for one pair of columns
    variable column_offset 3.0        ;# first column from the left cell's edge
    variable column_pitch 3.0
    variable wire 0.5
    variable via 0.5
    variable rail 3.0
    variable track_pitch 1.5
    variable track_clear 4.0          ;# from the cells' south edge to the first control track
    variable bus_clear 6.0            ;# from the highest cell to the avdd bus
    variable strap 3.0                ;# Metal4 avdd straps

    # CELLS
    # West to east in signal order. chop_ota sits on the channel's south edge. Each other cell is
    # raised until the middle of its pin pair is level with the middle of the pair it joins, so
    # that the swapped input nodes and the outputs take short links. vss reaches a raised cell
    # through a Metal4 strap from the channel's south rail.
    variable placement {
        xinput chopper
        xota chop_ota
        xoutput chopper
        xmux fill_mux
    }
    variable levels {
        xota {}
        xinput {b_p b_n xota/in_p xota/in_n}
        xoutput {a_p a_n xota/out_p xota/out_n}
        xmux {a_p a_n xoutput/b_p xoutput/b_n}
    }

    # LINKS
    # The two nets of a pair run on Metal2 from the left cell's east pins to two Metal3 columns in the
    # gap, and on Metal2 again to the right cell's west pins.
    variable links {
        {xinput/b_p xinput/b_n xota/in_p xota/in_n}
        {xota/out_p xota/out_n xoutput/a_p xoutput/a_n}
        {xoutput/b_p xoutput/b_n xmux/a_p xmux/a_n}
    }

    # CONTROL TRACKS
    # Metal3 tracks under the cells, from the top down, each ending at the west edge in its port.
    # vss shields keep the chopping phases off the selects, and the selects and shorts off the
    # bias lines.
    variable tracks {ch ch_b shield_chop on on_b sh sh_b shield_bias ib ib_rep t3 t2 t1 t0 tb3 tb2 tb1 tb0}
    variable shield_tie 2.5          ;# x of the Metal2 that ties each shield to the vss rail
    variable taps {
        xinput/ph ch      xinput/ph_b ch_b
        xoutput/ph ch     xoutput/ph_b ch_b
        xota/ib ib
        xota/t3 t3        xota/t2 t2        xota/t1 t1        xota/t0 t0
        xota/tb3 tb3      xota/tb2 tb2      xota/tb1 tb1      xota/tb0 tb0
        xmux/on on        xmux/on_b on_b    xmux/sh sh        xmux/sh_b sh_b
        xmux/ib ib_rep
    }

    # SIGNAL PORTS
    variable west_ports {xinput/a_p inp xinput/a_n inn}
    variable east_ports {xmux/int_p int_p xmux/int_n int_n}
}

proc channel::rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc channel::port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.5 0 0 0 c $layer
}

# Centre of a sub-cell's pin. goto leaves the box where it was when the label is missing.
proc channel::pin {path} {
    box values -9999 -9999 -9999 -9999
    goto $path
    lassign [box values] x0 y0 x1 y1
    if {$x0 == -9999} {
        error "no pin $path"
    }
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc channel::via2_at {x y} {
    variable via
    rect via2 [expr {$x - $via/2}] [expr {$y - $via/2}] [expr {$x + $via/2}] [expr {$y + $via/2}]
}

proc channel::horizontal {layer x0 x1 y} {
    variable wire
    rect $layer [expr {min($x0, $x1) - $wire/2}] [expr {$y - $wire/2}] [expr {max($x0, $x1) + $wire/2}] [expr {$y + $wire/2}]
}

proc channel::vertical {layer x y0 y1} {
    variable wire
    rect $layer [expr {$x - $wire/2}] [expr {min($y0, $y1) - $wire/2}] [expr {$x + $wire/2}] [expr {max($y0, $y1) + $wire/2}]
}

# One net from a left cell's east pin to a right cell's west pin through the column at x.
proc channel::link {from to left right x} {
    lassign [pin $from] - y0
    lassign [pin $to] - y1
    if {abs($y0 - $y1) < 1e-6} {
        horizontal metal2 $left $right $y0
        return
    }
    horizontal metal2 $left $x $y0
    vertical metal3 $x $y0 $y1
    horizontal metal2 $x $right $y1
    via2_at $x $y0
    via2_at $x $y1
}

proc draw_fill_channel {} {
    channel::draw
}

proc channel::draw {} {
    variable placement; variable levels; variable links; variable tracks; variable taps; variable west_ports; variable east_ports
    variable channel_margin; variable cell_gap; variable column_offset; variable column_pitch; variable wire
    variable rail; variable track_pitch; variable track_clear; variable bus_clear; variable strap; variable shield_tie

    draw_chopper
    draw_chop_ota
    draw_fill_mux

    foreach cell {chopper chop_ota fill_mux} {
        load $cell
        select top cell
        lassign [box values] x0 y0 x1 y1
        if {abs($x0) > 1e-6 || abs($y0) > 1e-6} {
            error "$cell does not start at 0,0"
        }
        set width($cell) $x1
        set height($cell) $y1
    }

    load fill_channel
    cellname delete (UNNAMED)

    # PLACEMENT
    set x $channel_margin
    foreach {instance cell} $placement {
        set cell_of($instance) $cell
        set west($instance) $x
        set east($instance) [expr {$x + $width($cell)}]
        set x [expr {$x + $width($cell) + $cell_gap}]
    }
    set channel_east [expr {$x - $cell_gap + $channel_margin}]

    set highest 0
    foreach {instance level} $levels {
        set cell $cell_of($instance)
        set y 0
        if {[llength $level]} {
            lassign $level own_p own_n other_p other_n
            load $cell
            set own [expr {([lindex [pin $own_p] 1] + [lindex [pin $own_n] 1]) / 2.0}]
            load fill_channel
            set other [expr {([lindex [pin $other_p] 1] + [lindex [pin $other_n] 1]) / 2.0}]
            set y [expr {round(($other - $own) * 100.0) / 100.0}]
        }
        box values $west($instance) $y $west($instance) $y
        getcell $cell
        identify $instance
        set bottom($instance) $y
        set top($instance) [expr {$y + $height($cell)}]
        set highest [expr {max($highest, $top($instance))}]
    }

    # LINKS
    foreach link $links {
        lassign $link from_p from_n to_p to_n
        set left $east([lindex [split $from_p /] 0])
        set right $west([lindex [split $to_p /] 0])
        set first [expr {$left + $column_offset}]
        set second [expr {$first + $column_pitch}]
        if {$second + $wire > $right - $wire} {
            error "no room for two columns between $from_p and $to_p"
        }

        # The p net takes the first column unless its second leg would then cross the n net's
        # first leg on Metal2.
        lassign [pin $to_p] - to_p_y
        lassign [pin $from_n] - from_n_y
        if {abs($to_p_y - $from_n_y) < 2 * $wire} {
            lassign [list $second $first] column_p column_n
        } else {
            lassign [list $first $second] column_p column_n
        }
        lassign [pin $to_n] - to_n_y
        lassign [pin $from_p] - from_p_y
        if {$column_n < $column_p && abs($to_n_y - $from_p_y) < 2 * $wire} {
            error "the pair $from_p $from_n crosses itself on Metal2"
        }
        link $from_p $to_p $left $right $column_p
        link $from_n $to_n $left $right $column_n
    }

    # SIGNAL PORTS
    foreach {path name} $west_ports {
        lassign [pin $path] - y
        set cell_west $west([lindex [split $path /] 0])
        horizontal metal2 0 $cell_west $y
        port $name metal2 0 [expr {$y - $wire/2}] 1 [expr {$y + $wire/2}]
    }
    foreach {path name} $east_ports {
        lassign [pin $path] - y
        set cell_east $east([lindex [split $path /] 0])
        horizontal metal2 $cell_east $channel_east $y
        port $name metal2 [expr {$channel_east - 1}] [expr {$y - $wire/2}] $channel_east [expr {$y + $wire/2}]
    }

    # CONTROL TRACKS
    set index 0
    foreach name $tracks {
        set track_y($name) [expr {-$track_clear - $index * $track_pitch}]
        set track_end($name) 1.0
        incr index
    }
    foreach {path name} $taps {
        lassign [pin $path] x y
        vertical metal2 $x $y $track_y($name)
        via2_at $x $track_y($name)
        set track_end($name) [expr {max($track_end($name), $x)}]
    }
    set longest [expr {max(1.0, [tcl::mathfunc::max {*}[lmap name $tracks {set track_end($name)}]])}]
    foreach name $tracks {
        if {[string match shield_* $name]} {
            horizontal metal3 0 $longest $track_y($name)
            vertical metal2 $shield_tie $track_y($name) [expr {$rail / 2}]
            via2_at $shield_tie $track_y($name)
            via2_at $shield_tie [expr {$rail / 2}]
            continue
        }
        horizontal metal3 0 $track_end($name) $track_y($name)
        port $name metal3 0 [expr {$track_y($name) - $wire/2}] 1 [expr {$track_y($name) + $wire/2}]
    }

    # SUPPLIES
    # vss runs along the channel's south edge and avdd above the highest cell. Metal4 straps drop
    # from the avdd bus to each cell's north rail and rise from the vss rail to a raised cell's
    # south rail.
    rect metal3 0 0 $channel_east $rail
    label vss FreeSans 0.5 0 0 0 c metal3
    set bus_low [expr {$highest + $bus_clear}]
    set bus_high [expr {$bus_low + $rail}]
    rect metal3 0 $bus_low $channel_east $bus_high
    label avdd FreeSans 0.5 0 0 0 c metal3
    foreach {instance cell} $placement {
        set centre [expr {($west($instance) + $east($instance)) / 2.0}]
        set x0 [expr {$centre - $strap/2}]
        set x1 [expr {$centre + $strap/2}]
        set rail_low [expr {$top($instance) - $rail}]
        rect metal4 $x0 $rail_low $x1 $bus_high
        rect via3 $x0 $rail_low $x1 $top($instance)
        rect via3 $x0 $bus_low $x1 $bus_high
        if {$bottom($instance) > 0} {
            set rail_high [expr {$bottom($instance) + $rail}]
            rect metal4 $x0 0 $x1 $rail_high
            rect via3 $x0 0 $x1 $rail
            rect via3 $x0 $bottom($instance) $x1 $rail_high
        }
    }
}
