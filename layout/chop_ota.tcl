namespace eval chop_ota {
    # SIZES (um)
    variable cell_width 264.0
    variable axis 132.0
    variable rail_width 3.0
    variable track_pitch 0.6             ;# Metal3 tracks are 0.3 um wide
    variable thin_stub 0.2               ;# Metal2 stub between contacts 0.88 um apart; others are 0.3 um
    variable ring_nmos 0.46              ;# bounding box to guard ring centre line
    variable ring_pmos 0.77

    # west riser column, one vertical Metal2 line per net
    variable riser
    array set riser {
        avdd 1.6 vbp 2.4 vcp 3.2 ib 4.0 tail 4.8
        bit3 5.6 bit2 6.4 bit1 7.2 bit0 8.0
        vdiode 5.6 vcn 6.4 vref 7.2 vsink 8.0
    }
    variable vss_strap_west 9.79         ;# Metal1 line joining the NMOS guard rings

    # input pair and its dummies
    variable pair_width 3.74
    variable pair_height 4.94
    variable pair_shift 0.5              ;# bottom row against top row, so stubs pass
    variable dummy_width 2.02
    variable dummy_gap 0.6
    variable pair_ring_gap 0.9
    variable mnb3_gap 4.8                ;# pair ring line to MNB3, room for the fold_n riser
    variable fold_offset 2.5             ;# fold risers either side of the axis
    variable centre_gap 4.0
    variable pair_clearance 1.65         ;# tail array top to the in_n track, clear of its top tracks
    variable input_wire 0.2
    variable input_ring_gap 0.6          ;# input track to the pair's ring line
    variable jumper_wire 0.2
    variable jumper_drop 0.47            ;# inner gate head of the top row to the in_p jumper
    variable jumper_step 0.55            ;# in_p jumper to the in_n jumper
    variable input_clearance 2.0         ;# in_top track to the first over_n0 track
    variable pin_fanout
    array set pin_fanout {out_n 0.6 cmfb 2.5 out_p 4.5}   ;# distance of each output step from the east edge

    # divider: 22 and 10 segments of 13.5 um make XRRT and XRRB
    variable res_segment 13.5
    variable res_count 32
    variable res_top_count 22
    variable res_spacing 0.7             ;# the EXTBlock that gds_marks.py adds round each segment needs 0.31 um apart

    # PMOS rows
    variable p3_start 20.0               ;# P3 devices start this far from the axis, clear of the N2 stubs
    variable mpf_gap 4.0
    variable bias_gap 1.0

    # generated device outlines (bounding boxes with guard rings)
    variable small_width 3.32            ;# sg13_hv_nmos 1/1 um
    variable small_gap 1.0
    variable sink_width 67.46            ;# MNS1, MNS2
    variable cmfb_tail_width 96.82       ;# MNCT, MNCT2: 40 fingers of 0.5/2 um
    variable cascode_size {6.08 4.72}    ;# MPC1, MPC2
    variable small_pmos_size {4.94 3.72} ;# MPM, MPD
    variable bias_height 3.97            ;# PMOS of 1.25 um fingers
    variable mpf_pitch 16.38
    variable bias_west 12.0
    variable nwell_gap 1.5               ;# outputs channel to the PMOS bounding boxes
    variable rail_gap 1.0
    variable rail_tie_pitch 20.0

    # tail array: 13 rows of 29 fingers (2/8 um)
    variable tail_rows 13
    variable tail_fingers 29
    variable tail_ring_x 10.0
    variable tail_row_pitch 6.59          ;# guard ring plus five track slots
    variable tail_slots 5
    variable tail_w 2
    variable tail_l 8

    # One letter per shared drain, west to east, and the last letter is the single finger at the east end.
    # T tail (MNT), B ib (MNB0), P vbp (MNB1), C vcp (MNB2), 3 2 1 0 the trim units MNT3 to MNT0.
    variable tail_pattern {
        TBTPBTCTBTPTBTT
        TBTPTBCTBTPTBTT
        TBTPBTCTTBPTBTT
        TBT3PBTTTBPTBTT
        TBTPBTCPBT2TBTT
        TTBPTBCTPT3BTTT
        TBTTTB1PTBTBTT0
        TTT3TTBCBTPBTPT
        TBT2PBTCBTPTTBT
        TTBPTTTTBP3BTBT
        BTTPTBCTTBPTBTT
        TTBPBTTTBTPCBTT
        TBTPTBCTBTPTBTT
    }
    variable pattern_net
    array set pattern_net {T tail B ib P vbp C vcp 3 bit3 2 bit2 1 bit1 0 bit0}
    variable slot_order {vcp bit3 bit2 bit1 bit0}

    # trim switches, gates above the south pins
    variable switch_pitch 4.0
    variable switch_first 14.0
    variable switch_order {MST3 MST2 MST1 MST0 MSB3 MSB2 MSB1 MSB0}
    variable switch_gate
    array set switch_gate {MST3 t3 MST2 t2 MST1 t1 MST0 t0 MSB3 tb3 MSB2 tb2 MSB1 tb1 MSB0 tb0}
    variable switch_drain
    array set switch_drain {MST3 tail MST2 tail MST1 tail MST0 tail MSB3 avdd MSB2 avdd MSB1 avdd MSB0 avdd}
    variable switch_bit
    array set switch_bit {MST3 bit3 MST2 bit2 MST1 bit1 MST0 bit0 MSB3 bit3 MSB2 bit2 MSB1 bit1 MSB0 bit0}
    variable switch_y 4.6

    # DRAWING PRIMITIVES

    # Link namespace values into the calling procedure
    proc use {args} {
        foreach name $args {uplevel 1 [list variable $name]}
    }

    proc on_grid {value} {
        return [expr {round($value * 200.0) / 200.0}]
    }

    proc rect {layer x1 y1 x2 y2} {
        if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
        if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
        box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
        paint $layer
    }

    proc hwire {layer y x1 x2 {width 0.3}} {
        set half [expr {$width / 2.0}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc vwire {layer x y1 y2 {width 0.3}} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # Pads are half sizes. A via is painted after its metals, since paint over a via keeps the via.
    proc via1 {x y {m1x 0.15} {m1y 0.15} {m2x 0.15} {m2y 0.15}} {
        rect m1 [expr {$x - $m1x}] [expr {$y - $m1y}] [expr {$x + $m1x}] [expr {$y + $m1y}]
        rect m2 [expr {$x - $m2x}] [expr {$y - $m2y}] [expr {$x + $m2x}] [expr {$y + $m2y}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    proc via2 {x y {m2x 0.15}} {
        rect m2 [expr {$x - $m2x}] [expr {$y - 0.15}] [expr {$x + $m2x}] [expr {$y + 0.15}]
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # Metal2 stub from a terminal to a Metal3 track, with the via on the track
    proc stub_to {x y_from y_track {width 0.3}} {
        if {$y_track > $y_from} {set end [expr {$y_track + 0.15}]} else {set end [expr {$y_track - 0.15}]}
        vwire m2 $x $y_from $end $width
        via2 $x $y_track [expr {$width < 0.3 ? 0.1 : 0.15}]
    }

    # Gate via on a gate contact or strip, kept clear of the source and drain metal
    proc gate_via {x y {m1x 0.145}} {
        via1 $x $y $m1x 0.105 0.1 0.145
    }

    # Source stub to the guard ring, with the via just outside the ring line
    proc ring_tap {x y_from y_ring {width 0.3}} {
        if {$y_ring < $y_from} {set y [expr {$y_ring - 0.025}]} else {set y [expr {$y_ring + 0.025}]}
        vwire m2 $x $y_from $y $width
        via1 $x $y 0.145 0.115 0.15 0.15
    }

    # A channel holds one Metal3 track per slot; nets that never overlap in x can share a slot.
    # Terminals join a track with a Metal2 stub, and the track runs from its first to its last stub.
    proc channel_open {name bottom slots} {
        use channel_slot track_pitch
        set y [expr {$bottom + 0.45}]
        foreach nets $slots {
            foreach net $nets {set channel_slot($name,$net) $y}
            set y [expr {$y + $track_pitch}]
        }
        return [expr {$y - 0.15}]
    }

    proc attach {name net x y_from {width 0.3}} {
        use channel_slot channel_span
        set y $channel_slot($name,$net)
        stub_to $x $y_from $y $width
        track_extend $name $net $x
    }

    proc track_extend {name net x} {
        use channel_span
        if {[info exists channel_span($name,$net)]} {
            lassign $channel_span($name,$net) low high
            set channel_span($name,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            set channel_span($name,$net) [list $x $x]
        }
    }

    proc track_span {name net} {
        use channel_span
        return $channel_span($name,$net)
    }

    proc track_y {name net} {
        use channel_slot
        return $channel_slot($name,$net)
    }

    # Draw every track of a channel; nets with a riser in the west column are tied to it.
    proc close_channel {name {to_riser {}}} {
        use channel_slot channel_span riser
        foreach key [array names channel_span $name,*] {
            set net [lindex [split $key ,] 1]
            if {$net in $to_riser} {
                track_extend $name $net $riser($net)
                riser_tie $net $channel_slot($key)
            }
            lassign $channel_span($key) low high
            hwire m3 $channel_slot($key) [expr {$low - 0.15}] [expr {$high + 0.15}]
        }
    }

    # Tie a track to its net's riser in the west column; the riser is drawn once its extent is known.
    proc riser_tie {net y} {
        use riser riser_span
        via2 $riser($net) $y
        if {[info exists riser_span($net)]} {
            lassign $riser_span($net) low high
            set riser_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
        } else {
            set riser_span($net) [list $y $y]
        }
    }

    proc extend_riser {net y} {
        use riser_span
        lassign $riser_span($net) low high
        set riser_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }

    proc draw_risers {} {
        use riser riser_span
        foreach net [array names riser_span] {
            lassign $riser_span($net) low high
            foreach other [array names riser_span] {
                if {$other ne $net && $riser($other) == $riser($net)} {
                    lassign $riser_span($other) other_low other_high
                    if {$other_low < $high + 1.0 && $other_high > $low - 1.0} {error "risers $net and $other overlap"}
                }
            }
            vwire m2 $riser($net) [expr {$low - 0.15}] [expr {$high + 0.15}]
        }
    }

    # Substrate tap ring on centre lines x1 y1 x2 y2
    proc tap_ring {x1 y1 x2 y2} {
        foreach {layer half} {hvpsd 0.18 m1 0.13 hvpsc 0.08} {
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
            rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
            rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        }
    }

    # One row of folding sources mirrored about the axis. Drains go down to the channel below, gates up
    # to the channel above and sources to the top ring.
    proc mpf_row {tag fingers y below above} {
        use axis mpf_gap mpf_pitch ring_pmos riser
        set width [expr {$fingers * $mpf_pitch + 2.56}]
        device MPF1$tag sg13_hv_pmos [expr {$axis - $mpf_gap - $width}] $y 0 w 1.31 l 16 nf $fingers guard 1 conn_gates 1 viagate 0
        device MPF2$tag sg13_hv_pmos [expr {$axis + $mpf_gap}] $y 1 w 1.31 l 16 nf $fingers guard 1 conn_gates 1 viagate 0
        set ring_top [expr {[lindex [bounds MPF1$tag] 3] - $ring_pmos}]
        if {$above eq "under_bias"} {
            set top [channel_open under_bias [expr {$ring_top + $ring_pmos + 0.1}] {vbp vcp vcn vdiode}]
        } else {
            set top [channel_open $above [expr {$ring_top + $ring_pmos + 0.1}] {vbp {fold_p fold_n}}]
        }
        foreach name [list MPF1$tag MPF2$tag] net {fold_p fold_n} {
            lassign [contacts $name $fingers] xs cy pitch
            lassign [terminal $name G] gx gy
            set k 0
            foreach x $xs {
                if {$k % 2 == 0} {ring_tap $x $cy $ring_top} else {attach $below $net $x $cy}
                incr k
            }
            for {set finger 1} {$finger < $fingers} {incr finger 2} {
                set x [expr {([lindex $xs $finger] + [lindex $xs [expr {$finger + 1}]]) / 2.0}]
                gate_via $x $gy
                attach $above vbp $x $gy
            }
        }
        set east [expr {[lindex [bounds MPF2$tag] 2] - $ring_pmos}]
        hwire m1 $ring_top $riser(avdd) $east 0.16
        via1 $riser(avdd) $ring_top 0.15 0.15 0.15 0.15
        return $top
    }

    proc pin {name layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
        label $name c $layer
        select area label
        port make
        select clear
    }

    # DEVICES

    # Every MOS has gate contacts at both ends: with one end only, the kit's guard ring comes too close
    # to the gate for pSD.i and pSD.j.

    # Place a generated device with its bounding box at x y, mirrored left to right when flip is 1.
    proc device {name type x y flip args} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type $name {*}$args
        select cell $name
        if {$flip} {sideways}
        move to [on_grid $x] [on_grid $y]
        select clear
        return [bounds $name]
    }

    proc bounds {name} {
        select cell $name
        set values [box values]
        select clear
        return $values
    }

    # Terminal position from a generator label; a missing label leaves the box where it was.
    proc terminal {name label} {
        box values -9999 -9999 -9999 -9999
        goto $name/$label
        set values [box values]
        if {[lindex $values 0] == -9999} {error "no label $label in $name"}
        return [lrange $values 0 1]
    }

    # Centres of the source and drain contacts of a multi-finger device, first to last
    proc contacts {name fingers} {
        lassign [terminal $name D0] x0 y
        lassign [terminal $name S1] x1
        set pitch [expr {$x1 - $x0}]
        set result {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend result [expr {$x0 + $k * $pitch}]
        }
        return [list $result $y [expr {abs($pitch)}]]
    }

    proc draw {} {
        use cell_width axis rail_width track_pitch thin_stub ring_nmos ring_pmos
        use riser riser_span vss_strap_west
        use tail_rows tail_fingers tail_ring_x tail_row_pitch tail_slots tail_w tail_l tail_pattern
        use pattern_net slot_order
        use switch_pitch switch_first switch_order switch_gate switch_drain switch_bit switch_y
        use pair_clearance input_wire input_ring_gap input_clearance jumper_wire jumper_drop jumper_step
        use pair_width pair_height pair_shift dummy_width dummy_gap pair_ring_gap fold_offset centre_gap
        use mnb3_gap res_segment res_count res_top_count res_spacing small_width small_gap
        use p3_start mpf_gap bias_gap pin_fanout sink_width cmfb_tail_width cascode_size small_pmos_size
        use bias_height bias_west nwell_gap rail_gap rail_tie_pitch

        use channel_slot channel_span
        load chop_ota
        box values 0 0 0 0
        array unset riser_span
        array unset channel_slot
        array unset channel_span

        # TRIM SWITCHES
        set switch_ring_bottom [expr {$switch_y + $ring_nmos}]
        set switch_top 0
        set index 0
        foreach name $switch_order {
            set gate_x [expr {$switch_first + $index * $switch_pitch}]
            device $name sg13_hv_nmos 0 $switch_y 0 w 1 l 0.5 nf 1 guard 1 viagate 0
            lassign [terminal $name G] gx gy
            select cell $name
            move e [on_grid [expr {$gate_x - $gx}]]
            select clear
            set switch_top [lindex [bounds $name] 3]
            incr index
        }
        set switch_channel [expr {$switch_top + 0.2}]
        set channel_nets {tail avdd bit3 bit2 bit1 bit0}
        foreach net $channel_nets {
            set track($net) [expr {$switch_channel + 0.3 + [lsearch $channel_nets $net] * $track_pitch}]
        }
        array set reach {}
        foreach name $switch_order {
            lassign [terminal $name G] gx top_gate
            lassign [terminal $name D] dx dy
            lassign [terminal $name S] sx sy
            set gy [expr {2 * $dy - $top_gate}]
            gate_via $gx $gy 0.22
            # the unused top contact alone is under the Metal1 minimum area
            rect m1 [expr {$gx - 0.22}] [expr {$top_gate - 0.105}] [expr {$gx + 0.22}] [expr {$top_gate + 0.105}]
            vwire m2 $gx 0 $gy $thin_stub
            stub_to $dx $dy $track($switch_drain($name)) $thin_stub
            stub_to $sx $sy $track($switch_bit($name)) $thin_stub
            foreach {net x} [list $switch_drain($name) $dx $switch_bit($name) $sx] {
                if {![info exists reach($net)] || $x > $reach($net)} {set reach($net) $x}
            }
        }
        foreach net $channel_nets {
            hwire m3 $track($net) [expr {$riser($net) - 0.15}] [expr {$reach($net) + 0.15}]
            riser_tie $net $track($net)
        }
        set last [lindex $switch_order end]
        hwire m1 $switch_ring_bottom $vss_strap_west [lindex [bounds $last] 2] 0.16

        # TAIL ARRAY
        set array_bottom [expr {$switch_channel + 0.3 + [llength $channel_nets] * $track_pitch + 0.3}]
        for {set row 0} {$row < $tail_rows} {incr row} {
            set name MNT_R$row
            set ring_y [expr {$array_bottom + $ring_nmos + $row * $tail_row_pitch}]
            device $name sg13_hv_nmos [expr {$tail_ring_x - $ring_nmos}] [expr {$ring_y - $ring_nmos}] 0 \
                w $tail_w l $tail_l nf $tail_fingers guard 1 conn_gates 1 viagate 0
            lassign [contacts $name $tail_fingers] xs cy
            lassign [terminal $name G] gx gy
            set ring_top [expr {[lindex [bounds $name] 3] - $ring_nmos}]
            set letters [lindex $tail_pattern $row]

            # Drain tracks of this row. The tail track gets the short vcp or trim track as its only
            # neighbour, which keeps the tail node off the full-length ib and vbp tracks.
            set present [lmap letter [split $letters ""] {set pattern_net($letter)}]
            set short {}
            foreach net $slot_order {
                if {$net ni {tail ib vbp} && $net in $present} {lappend short $net}
            }
            if {[llength $short] < 1 || [llength $short] > 2} {error "row $row has [llength $short] short tracks"}
            set nets [list tail [lindex $short 0] ib vbp [lindex $short 1]]
            array unset slot
            array unset east
            set slot_index 0
            foreach net $nets {
                if {$net ne ""} {
                    set slot($net) [expr {$ring_top + $track_pitch + $slot_index * $track_pitch}]
                    set east($net) $gx
                }
                incr slot_index
            }

            # sources to the bottom ring, drains up to their tracks
            for {set k 0} {$k <= $tail_fingers} {incr k} {
                set x [lindex $xs $k]
                if {$k % 2 == 0} {
                    ring_tap $x $cy $ring_y
                } else {
                    set net $pattern_net([string index $letters [expr {$k / 2}]])
                    stub_to $x $cy $slot($net)
                    if {$x > $east($net)} {set east($net) $x}
                }
            }
            gate_via $gx $gy
            stub_to $gx $gy $slot(ib) 0.2
            foreach net [array names slot] {
                hwire m3 $slot($net) [expr {$riser($net) - 0.15}] [expr {$east($net) + 0.15}]
                riser_tie $net $slot($net)
            }
            set array_top [expr {$ring_top + $track_pitch + $tail_slots * $track_pitch}]
            set array_east [expr {[lindex [bounds $name] 2] - $ring_nmos}]
        }

        # vss straps on both sides of the array
        set vss_top $array_top
        vwire m1 $vss_strap_west 1.0 $vss_top 0.58
        vwire m1 [expr {$array_east + 0.21}] 1.0 $vss_top 0.58
        foreach x [list $vss_strap_west [expr {$array_east + 0.21}]] {
            foreach y {1.0 2.0} {
                via1 $x $y 0.25 0.25 0.25 0.25
                via2 $x $y
            }
        }

        # INPUT PAIR
        # Cross-quad: the top row is MIP then MIN, the bottom row MIN then MIP, with the bottom row shifted
        # by pair_shift so that the stubs of the two rows pass each other in the middle channel.
        set in_low [expr {$array_top + $pair_clearance}]
        set base [expr {$in_low + $input_ring_gap}]
        set pair_params {w 4.2 l 1.34 nf 2 guard 0 conn_gates 0 viagate 0}
        set dummy_params {w 4.2 l 1.34 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0}
        set row_y(B) [expr {$base + $pair_ring_gap}]
        set middle [channel_open pair_mid [expr {$row_y(B) + $pair_height}] {fold_p tail fold_n}]
        set row_y(T) [expr {$middle + 0.35}]
        set ring_top [expr {$row_y(T) + $pair_height + $pair_ring_gap}]
        array set row_shift [list T [expr {-$pair_shift / 2.0}] B [expr {$pair_shift / 2.0}]]
        foreach row {T B} {
            set centre [expr {$axis + $row_shift($row)}]
            device PAIR_$row sg13_hv_nmos [expr {$centre - $pair_width / 2.0}] $row_y($row) 0 {*}$pair_params
            device DUMMY_${row}W sg13_hv_nmos [expr {$centre - $pair_width / 2.0 - $dummy_gap - $dummy_width}] $row_y($row) 0 {*}$dummy_params
            device DUMMY_${row}E sg13_hv_nmos [expr {$centre + $pair_width / 2.0 + $dummy_gap}] $row_y($row) 0 {*}$dummy_params
        }
        set ring_west [expr {$axis - $pair_shift / 2.0 - $pair_width / 2.0 - $dummy_gap - $dummy_width - $pair_ring_gap}]
        set ring_east [expr {2 * $axis - $ring_west}]
        tap_ring $ring_west $base $ring_east $ring_top

        # dummies shorted under one Metal1 plate tied to the ring
        foreach name {DUMMY_TW DUMMY_TE DUMMY_BW DUMMY_BE} {
            lassign [bounds $name] x1 y1 x2 y2
            rect m1 $x1 $y1 $x2 $y2
            set mid [expr {($y1 + $y2) / 2.0}]
            if {[string index $name end] eq "W"} {
                rect m1 $ring_west [expr {$mid - 0.3}] $x1 [expr {$mid + 0.3}]
            } else {
                rect m1 $x2 [expr {$mid - 0.3}] $ring_east [expr {$mid + 0.3}]
            }
        }

        set fold_riser_p [expr {$ring_west - 1.0}]
        set fold_riser_n [expr {$ring_east + 1.0}]
        set in_top [expr {$ring_top + $input_ring_gap}]

        array set pair_drain {T {fold_n tail fold_p} B {fold_p tail fold_n}}
        array set pair_gate {T {in_p in_n} B {in_n in_p}}
        foreach row {T B} {
            lassign [contacts PAIR_$row 2] xs cy
            foreach x $xs net $pair_drain($row) {
                attach pair_mid $net $x $cy $thin_stub
            }
            foreach finger {0 1} {
                lassign [terminal PAIR_$row G$finger] finger_x($row$finger) gy
                set head_outer($row) [expr {$row eq "T" ? $gy : 2 * $cy - $gy}]
                set head_inner($row) [expr {$row eq "T" ? 2 * $cy - $gy : $gy}]
            }
        }

        # in_p comes in over the ring to its top gate, in_n under it to its bottom gate
        gate_via $finger_x(T0) $head_outer(T)
        stub_to $finger_x(T0) $head_outer(T) $in_top $thin_stub
        gate_via $finger_x(B0) $head_outer(B)
        stub_to $finger_x(B0) $head_outer(B) $in_low $thin_stub
        set end [expr {$input_wire / 2.0}]
        hwire m3 $in_top 0 [expr {$finger_x(T0) + $end}] $input_wire
        hwire m3 $in_low 0 [expr {$finger_x(B0) + $end}] $input_wire
        pin in_p m2 0 [expr {$in_top - 0.5}] 1.0 [expr {$in_top + 0.5}]
        via2 0.5 $in_top
        pin in_n m2 0 [expr {$in_low - 0.5}] 1.0 [expr {$in_low + 0.5}]
        via2 0.5 $in_low

        # Jumpers between the rows join each input's second gate through the inner gate heads. They
        # cross once, so in_n hops over the in_p jumper on Metal2 under its own top gate head.
        set jump_p [expr {$head_inner(T) - $jumper_drop}]
        set jump_n [expr {$jump_p - $jumper_step}]
        set half [expr {$jumper_wire / 2.0}]
        vwire m1 $finger_x(T0) [expr {$jump_p - $half}] $head_inner(T) $jumper_wire
        hwire m1 $jump_p [expr {$finger_x(T0) - $half}] [expr {$finger_x(B1) + $half}] $jumper_wire
        vwire m1 $finger_x(B1) $head_inner(B) [expr {$jump_p + $half}] $jumper_wire
        gate_via $finger_x(T1) $head_inner(T)
        vwire m2 $finger_x(T1) $jump_n $head_inner(T) $thin_stub
        via1 $finger_x(T1) $jump_n 0.15 0.15 0.1 0.15
        hwire m1 $jump_n [expr {$finger_x(B0) - $half}] [expr {$finger_x(T1) + $half}] $jumper_wire
        vwire m1 $finger_x(B0) $head_inner(B) [expr {$jump_n + $half}] $jumper_wire

        track_extend pair_mid fold_p $fold_riser_p
        track_extend pair_mid fold_n $fold_riser_n
        via2 $fold_riser_p [track_y pair_mid fold_p]
        via2 $fold_riser_n [track_y pair_mid fold_n]
        close_channel pair_mid tail

        # N0 ROW: DIVIDER, MND, MNB3 AND MNBS
        set res_box [device RDIV rhigh 11.0 [expr {$base - 0.48}] 0 w 0.5 l $res_segment nx $res_count bar 0 hv_guard 0 vias 0 res_spacing $res_spacing]
        set n0_top [lindex $res_box 3]
        set mnd_box [device MND sg13_hv_nmos [expr {[lindex $res_box 2] + 1.0}] [expr {$base - $ring_nmos}] 0 w 5 l 2 nf 1 guard 1 viagate 0]
        set mnb3_box [device MNB3 sg13_hv_nmos [expr {$ring_east + $mnb3_gap}] [expr {$base - $ring_nmos}] 0 w 4 l 0.5 nf 4 guard 1 conn_gates 1 viagate 0]
        set mnbs_box [device MNBS sg13_hv_nmos [expr {[lindex $mnb3_box 2] + 1.0}] [expr {$base - $ring_nmos}] 0 w 1 l 16 nf 1 guard 1 viagate 0]
        foreach box [list $mnd_box $mnb3_box $mnbs_box] {
            set n0_top [expr {max($n0_top, [lindex $box 3])}]
        }
        set n0_top [expr {max($n0_top, $in_top + $input_clearance - 0.75)}]
        hwire m1 $base $vss_strap_west [expr {$array_east + 0.21}] 0.16

        set over_n0_top [channel_open over_n0 [expr {$n0_top + 0.3}] {{vdiode fold_p fold_n} avdd vref vsink vcn ib}]

        # divider segments in series, with vref after the first res_top_count
        for {set k 0} {$k < $res_count} {incr k} {
            lassign [terminal RDIV R1_$k] top_x($k) top_y
            lassign [terminal RDIV R2_$k] bottom_x($k) bottom_y
        }
        for {set k 0} {$k < $res_count - 1} {incr k} {
            if {$k % 2 == 0} {set y $bottom_y} else {set y $top_y}
            hwire m1 $y [expr {$top_x($k) - 0.15}] [expr {$top_x([expr {$k + 1}]) + 0.15}]
        }
        set vref_x [expr {($top_x([expr {$res_top_count - 1}]) + $top_x($res_top_count)) / 2.0}]
        foreach {net x} [list avdd $top_x(0) vref $vref_x vdiode $top_x([expr {$res_count - 1}])] {
            via1 $x $top_y 0.15 0.15 0.15 0.15
            attach over_n0 $net $x $top_y
        }

        lassign [terminal MND D] dx dy
        lassign [terminal MND S] sx sy
        lassign [terminal MND G] gx gy
        gate_via $gx $gy
        attach over_n0 vdiode $gx $gy
        attach over_n0 vdiode $dx $dy
        ring_tap $sx $sy $base

        lassign [contacts MNB3 4] xs cy pitch
        lassign [terminal MNB3 G] gx gy
        foreach x $xs net {vsink vcn vsink vcn vsink} {
            attach over_n0 $net $x $cy $thin_stub
        }
        set gx [expr {[lindex $xs 0] + $pitch / 2.0}]
        gate_via $gx $gy
        attach over_n0 vcn $gx $gy $thin_stub

        lassign [terminal MNBS D] dx dy
        lassign [terminal MNBS S] sx sy
        lassign [terminal MNBS G] gx gy
        gate_via $gx $gy
        attach over_n0 vsink $gx $gy
        attach over_n0 vsink $dx $dy
        ring_tap $sx $sy $base

        # fold risers step in towards the axis in over_n0
        set fold_inner_p [expr {$axis - $fold_offset}]
        set fold_inner_n [expr {$axis + $fold_offset}]
        vwire m2 $fold_riser_p [expr {[track_y pair_mid fold_p] - 0.15}] [expr {[track_y over_n0 fold_p] + 0.15}]
        vwire m2 $fold_riser_n [expr {[track_y pair_mid fold_n] - 0.15}] [expr {[track_y over_n0 fold_n] + 0.15}]
        via2 $fold_riser_p [track_y over_n0 fold_p]
        via2 $fold_riser_n [track_y over_n0 fold_n]
        track_extend over_n0 fold_p $fold_riser_p
        track_extend over_n0 fold_p $fold_inner_p
        track_extend over_n0 fold_n $fold_riser_n
        track_extend over_n0 fold_n $fold_inner_n
        via2 $fold_inner_p [track_y over_n0 fold_p]
        via2 $fold_inner_n [track_y over_n0 fold_n]

        # N1 ROW: CMFB TAILS
        set n1_base [expr {$over_n0_top + 0.6}]
        device MNCT sg13_hv_nmos [expr {$axis - $centre_gap - $cmfb_tail_width}] [expr {$n1_base - $ring_nmos}] 0 \
            w 0.5 l 2 nf 40 guard 1 conn_gates 1 viagate 0
        device MNCT2 sg13_hv_nmos [expr {$axis + $centre_gap}] [expr {$n1_base - $ring_nmos}] 1 \
            w 0.5 l 2 nf 40 guard 1 conn_gates 1 viagate 0
        hwire m1 $n1_base $vss_strap_west [expr {$array_east + 0.21}] 0.16
        set n1_top [lindex [bounds MNCT] 3]
        set under_n2_top [channel_open under_n2 [expr {$n1_top + 0.3}] {{ctail_p ctail_n} {sink_p sink_n} vsink vref vcn}]
        foreach name {MNCT MNCT2} net {ctail_p ctail_n} {
            lassign [contacts $name 40] xs cy pitch
            lassign [terminal $name G] gx gy
            set gy [expr {2 * $cy - $gy}]
            set k 0
            foreach x $xs {
                if {$k % 2 == 0} {
                    ring_tap $x $cy [expr {$n1_top - $ring_nmos}]
                } else {
                    attach under_n2 $net $x $cy
                }
                incr k
            }
            foreach finger {4 20 36} {
                set x [expr {([lindex $xs $finger] + [lindex $xs [expr {$finger + 1}]]) / 2.0}]
                gate_via $x $gy
                attach over_n0 ib $x $gy $thin_stub
            }
        }

        # N2 ROW: SINKS, NMOS CASCODES AND CMFB PAIRS
        set n2_base [expr {$under_n2_top + 0.6}]
        set x_edge [expr {$axis - $centre_gap}]
        foreach name {MC2 MC1 MNC1} {
            device $name sg13_hv_nmos [expr {$x_edge - $small_width}] [expr {$n2_base - $ring_nmos}] 0 w 1 l 1 nf 1 guard 1 viagate 0
            set x_edge [expr {$x_edge - $small_width - $small_gap}]
        }
        device MNS1 sg13_hv_nmos [expr {$x_edge - $sink_width}] [expr {$n2_base - $ring_nmos}] 0 w 1 l 16 nf 4 guard 1 conn_gates 1 viagate 0
        set x_edge [expr {$axis + $centre_gap}]
        foreach name {MC4 MC3 MNC2} {
            device $name sg13_hv_nmos $x_edge [expr {$n2_base - $ring_nmos}] 1 w 1 l 1 nf 1 guard 1 viagate 0
            set x_edge [expr {$x_edge + $small_width + $small_gap}]
        }
        device MNS2 sg13_hv_nmos $x_edge [expr {$n2_base - $ring_nmos}] 1 w 1 l 16 nf 4 guard 1 conn_gates 1 viagate 0
        hwire m1 $n2_base $vss_strap_west [expr {$array_east + 0.21}] 0.16
        set n2_top [lindex [bounds MNS1] 3]
        set n2_ring_top [expr {$n2_top - $ring_nmos}]
        set outputs_top [channel_open outputs [expr {$n2_top + 0.3}] {vcp {} out_p {} cmfb {} out_n {} {fold_p fold_n} cmd}]

        foreach side {p n} {
            if {$side eq "p"} {
                lassign {MNC1 MC1 MC2 MNS1 sink_p ctail_p out_p} mnc mca mcb mns sink ctail out
            } else {
                lassign {MNC2 MC3 MC4 MNS2 sink_n ctail_n out_n} mnc mca mcb mns sink ctail out
            }
            # NMOS cascode
            lassign [terminal $mnc D] dx dy
            lassign [terminal $mnc S] sx sy
            lassign [terminal $mnc G] gx gy
            attach outputs $out $dx $dy
            set gy [expr {2 * $dy - $gy}]
            gate_via $gx $gy
            attach under_n2 vcn $gx $gy
            attach under_n2 $sink $sx $sy
            # output sense device
            lassign [terminal $mca D] dx dy
            lassign [terminal $mca S] sx sy
            lassign [terminal $mca G] gx gy
            attach outputs cmd $dx $dy
            gate_via $gx $gy
            attach outputs $out $gx $gy
            attach under_n2 $ctail $sx $sy
            # vref device
            lassign [terminal $mcb D] dx dy
            lassign [terminal $mcb S] sx sy
            lassign [terminal $mcb G] gx gy
            attach outputs cmfb $dx $dy
            set gy [expr {2 * $dy - $gy}]
            gate_via $gx $gy
            attach under_n2 vref $gx $gy
            attach under_n2 $ctail $sx $sy
            # sink
            lassign [contacts $mns 4] xs cy pitch
            lassign [terminal $mns G] gx gy
            set gy [expr {2 * $cy - $gy}]
            set k 0
            foreach x $xs {
                if {$k % 2 == 0} {ring_tap $x $cy $n2_ring_top} else {attach under_n2 $sink $x $cy}
                incr k
            }
            set x [expr {([lindex $xs 1] + [lindex $xs 2]) / 2.0}]
            gate_via $x $gy
            attach under_n2 vsink $x $gy
        }
        foreach net {vsink vref vcn} {
            riser_tie $net [track_y under_n2 $net]
            track_extend under_n2 $net $riser($net)
        }
        close_channel under_n2
        foreach net {vdiode avdd vref vsink vcn ib} {
            track_extend over_n0 $net $riser($net)
            riser_tie $net [track_y over_n0 $net]
        }
        close_channel over_n0
        vwire m1 $vss_strap_west $vss_top $n2_base 0.58
        vwire m1 [expr {$array_east + 0.21}] $vss_top $n2_base 0.58

        # P3 ROW: PMOS CASCODES, CMFB SOURCES AND LOADS
        set p3_ring_top [expr {$outputs_top + $nwell_gap + [lindex $cascode_size 1] - $ring_pmos}]
        foreach side {p n} flip {0 1} {
            set x [expr {$side eq "p" ? $axis - $p3_start : $axis + $p3_start}]
            foreach kind {MPD MPM MPC} {
                set name $kind[expr {$side eq "p" ? 1 : 2}]
                if {$kind eq "MPC"} {
                    set params {w 2 l 0.5 nf 4 guard 1 conn_gates 1 viagate 0}
                    lassign $cascode_size width height
                } else {
                    set params {w 1 l 2 nf 1 guard 1 viagate 0}
                    lassign $small_pmos_size width height
                }
                set y [expr {$p3_ring_top + $ring_pmos - $height}]
                if {$side eq "p"} {
                    device $name sg13_hv_pmos [expr {$x - $width}] $y $flip {*}$params
                    set x [expr {$x - $width - $small_gap}]
                } else {
                    device $name sg13_hv_pmos $x $y $flip {*}$params
                    set x [expr {$x + $width + $small_gap}]
                }
            }
        }
        foreach side {p n} {
            set index [expr {$side eq "p" ? 1 : 2}]
            set fold fold_$side
            set out out_$side
            lassign [contacts MPC$index 4] xs cy pitch
            foreach x $xs net [list $fold $out $fold $out $fold] {
                attach outputs $net $x $cy $thin_stub
            }
            lassign [terminal MPC$index G] gx gy
            set gy [expr {2 * $cy - $gy}]
            set gx [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
            gate_via $gx $gy
            attach outputs vcp $gx $gy $thin_stub

            lassign [terminal MPM$index D] dx dy
            lassign [terminal MPM$index S] sx sy
            lassign [terminal MPM$index G] gx gy
            attach outputs $fold $dx $dy
            set gy [expr {2 * $dy - $gy}]
            gate_via $gx $gy
            attach outputs cmfb $gx $gy
            ring_tap $sx $sy $p3_ring_top

            set load [expr {$side eq "p" ? "cmd" : "cmfb"}]
            lassign [terminal MPD$index D] dx dy
            lassign [terminal MPD$index S] sx sy
            lassign [terminal MPD$index G] gx gy
            attach outputs $load $dx $dy
            set gy [expr {2 * $dy - $gy}]
            gate_via $gx $gy
            attach outputs $load $gx $gy
            ring_tap $sx $sy $p3_ring_top
        }
        set p3_east [lindex [bounds MPC2] 2]
        hwire m1 $p3_ring_top $riser(avdd) [expr {$p3_east - $ring_pmos}] 0.16
        via1 $riser(avdd) $p3_ring_top 0.15 0.15 0.15 0.15
        set pmos_bottom [expr {$p3_ring_top + $ring_pmos - [lindex $cascode_size 1]}]

        # both output tracks span the same x, from the outer cascode to the east pins
        set out_west [expr {min([lindex [track_span outputs out_p] 0], 2 * $axis - [lindex [track_span outputs out_n] 1])}]
        track_extend outputs out_p $out_west
        track_extend outputs out_n $out_west
        foreach net {out_p out_n cmfb} {
            track_extend outputs $net [expr {$cell_width - $pin_fanout($net)}]
        }

        # FOLDING SOURCES
        set under_mpf_top [channel_open under_mpf [expr {$p3_ring_top + $ring_pmos + 0.1}] {{fold_p fold_n}}]
        set mpf_b_y [expr {$under_mpf_top + 0.3}]
        set between_mpf_top [mpf_row b 6 $mpf_b_y under_mpf between_mpf]
        set mpf_a_y [expr {$between_mpf_top + 0.3}]
        set under_bias_top [mpf_row a 7 $mpf_a_y between_mpf under_bias]

        # BIAS PMOS
        set bias_ring_top [expr {$under_bias_top + 0.3 + $bias_height - $ring_pmos}]
        set x $bias_west
        foreach {name fingers w l} {MPR 4 1.25 16 MPB3 2 1.25 16 MPB1 5 1.25 16 MPB2 1 1 14} {
            set height [expr {$w == 1 ? [lindex $small_pmos_size 1] : $bias_height}]
            if {$fingers == 1} {
                device $name sg13_hv_pmos $x [expr {$bias_ring_top + $ring_pmos - $height}] 0 w $w l $l nf 1 guard 1 viagate 0
            } else {
                device $name sg13_hv_pmos $x [expr {$bias_ring_top + $ring_pmos - $height}] 0 \
                    w $w l $l nf $fingers guard 1 conn_gates 1 viagate 0
            }
            set x [expr {[lindex [bounds $name] 2] + $bias_gap}]
        }
        foreach {name fingers drain gate} {MPR 4 vdiode vbp MPB3 2 vcn vbp MPB1 5 vbp vbp} {
            lassign [contacts $name $fingers] xs cy pitch
            lassign [terminal $name G] gx gy
            set gy [expr {2 * $cy - $gy}]
            set k 0
            foreach x $xs {
                if {$k % 2 == 0} {ring_tap $x $cy $bias_ring_top} else {attach under_bias $drain $x $cy}
                incr k
            }
            set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
            gate_via $x $gy
            attach under_bias $gate $x $gy
        }
        lassign [terminal MPB2 D] dx dy
        lassign [terminal MPB2 S] sx sy
        lassign [terminal MPB2 G] gx gy
        attach under_bias vcp $dx $dy
        set gy [expr {2 * $dy - $gy}]
        gate_via $gx $gy
        attach under_bias vcp $gx $gy
        ring_tap $sx $sy $bias_ring_top
        close_channel under_bias {vbp vcp vcn vdiode}
        set bias_east [expr {[lindex [bounds MPB2] 2] - $ring_pmos}]
        hwire m1 $bias_ring_top $riser(avdd) $bias_east 0.16
        via1 $riser(avdd) $bias_ring_top 0.15 0.15 0.15 0.15

        # fold risers from over_n0 up to between_mpf
        foreach side {p n} x [list $fold_inner_p $fold_inner_n] {
            vwire m2 $x [expr {[track_y over_n0 fold_$side] - 0.15}] [expr {[track_y between_mpf fold_$side] + 0.15}]
            foreach name {outputs under_mpf between_mpf} {
                track_extend $name fold_$side $x
                via2 $x [track_y $name fold_$side]
            }
        }
        # tracks beside the fold tracks overlap both of them over the same length
        track_extend outputs cmd [expr {2 * $axis - [lindex [track_span outputs cmd] 0]}]
        track_extend between_mpf vbp [expr {2 * $axis - [lindex [track_span between_mpf fold_p] 0]}]
        close_channel outputs {vcp}
        close_channel under_mpf
        close_channel between_mpf {vbp}

        # nwell over every PMOS row
        set pmos_top [expr {$bias_ring_top + $ring_pmos}]
        set nwell_west [lindex [bounds MPF1a] 0]
        rect nwell $nwell_west $pmos_bottom [expr {2 * $axis - $nwell_west}] $pmos_top

        # RAILS AND PINS
        set cell_height [expr {$pmos_top + $rail_gap + $rail_width}]
        set rail_bottom [expr {$cell_height - $rail_width}]
        for {set x $rail_tie_pitch} {$x < $bias_east} {set x [expr {$x + $rail_tie_pitch}]} {
            via1 $x [expr {$bias_ring_top + 0.025}] 0.145 0.115 0.15 0.15
            vwire m2 $x $bias_ring_top [expr {$rail_bottom + 0.5}]
            via2 $x [expr {$rail_bottom + 0.35}]
        }

        # east pins, out_p and cmfb stepped down on Metal2
        set pin_y(out_n) [track_y outputs out_n]
        set pin_y(cmfb) [expr {[track_y outputs out_p] - 2.4}]
        set pin_y(out_p) [expr {[track_y outputs out_p] - 5.4}]
        foreach net {out_n out_p cmfb} {
            set x [expr {$cell_width - $pin_fanout($net)}]
            via2 $x [track_y outputs $net]
            vwire m2 $x [track_y outputs $net] [expr {$pin_y($net) - 0.5}]
            pin $net m2 [expr {min($x - 0.15, $cell_width - 1.0)}] [expr {$pin_y($net) - 0.5}] $cell_width [expr {$pin_y($net) + 0.5}]
        }
        extend_riser ib 0.15
        riser_tie avdd [expr {$cell_height - $rail_width / 2.0}]
        draw_risers
        pin vss m3 0 0 $cell_width $rail_width
        pin avdd m3 0 [expr {$cell_height - $rail_width}] $cell_width $cell_height

        pin ib m2 [expr {$riser(ib) - 0.5}] 0 [expr {$riser(ib) + 0.5}] 1.0
        set index 0
        foreach name $switch_order {
            set gate_x [expr {$switch_first + $index * $switch_pitch}]
            pin $switch_gate($name) m2 [expr {$gate_x - 0.5}] 0 [expr {$gate_x + 0.5}] 1.0
            incr index
        }
    }
}

proc draw_chop_ota {} {
    chop_ota::draw
}
