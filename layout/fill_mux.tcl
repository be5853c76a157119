namespace eval fill_mux {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # OUTLINE
    variable width 45.0
    variable axis 18.6                  ;# the p half lies above, the n half below
    variable rail 3.0

    # WIRING
    variable track 0.3
    variable via_pad 0.3
    variable via_cut 0.2
    variable spine 0.3
    variable strap 0.8
    variable pin 1.0

    # Heights above the axis, mirrored for the n half
    variable axis_row 0.35              ;# gate and replica rows, one each side of the axis
    variable nmos_base 1.3              ;# replica NMOS
    variable switch_base 4.3            ;# switch NMOS, high to keep their columns short
    variable pring_inner 8.0
    variable row_a 8.6                  ;# a, or the far replica side at the short switch, or ib
    variable row_bias 9.3
    variable row_rep 10.0
    variable row_int 10.7
    variable nring_inner 9.6
    variable pmos_base 10.6
    variable diode_base 11.4            ;# MRD, clear of the int row
    variable row_gate 13.95             ;# on, sh or avdd
    variable row_gate_b 14.65           ;# on_b, sh_b or rep_bp
    variable nring_outer 15.2
    variable tap 0.36
    variable tap_cut 0.16
    variable tap_metal 0.3
    variable island 0.2                 ;# Metal1 on a single tap contact between two columns
    variable island_length 0.5
    variable nwell_margin 0.62

    # Inner ring edges are tapped only between the columns that cross them
    variable pring_taps {6.95 11.74 15.15 19.5 27.5 35.5}
    variable nring_taps {6.95 11.74 15.15 18.2 23.0 30.0 36.0}

    # Columns
    variable ring_west 1.5
    variable ring_east 41.3
    variable unit_on 2.46
    variable unit_off 7.25
    variable unit_short 12.04
    variable device_pitch 1.53
    variable mrp_x 15.6
    variable mrt_x 22.0
    variable mrb_x 32.4
    variable mrm_x 38.0
    variable mrs_x 15.6
    variable mrd_x 26.2

    # South pins and the vertical Metal3 lines
    variable x_on 4.0
    variable x_on_b 7.0
    variable x_sh 11.8
    variable x_sh_b 14.8
    variable x_ib 17.8
    variable x_rep_bp 30.0
    variable x_cross_p 12.6             ;# rep_p down to the n half's short switch
    variable x_cross_n 14.0             ;# rep_n up to the p half's short switch
    variable x_vss 42.5
    variable x_avdd 43.6
    variable south_stub 3.55
    variable rail_gap 0.25
    variable rail_via_start 3.0
    variable rail_via_pitch 4.0

    # DEVICES
    variable switch_l 0.45
    variable switch_w 1.0
    variable dummy_w 0.5
    variable load_w 6.0                 ;# MRP, MRN
    variable load_l 1.0
    variable load_nf 2
    variable bias_w 2.5                 ;# halves of MRT and MRB, and MRS1, MRS2
    variable bias_l 2.0
    variable tail_nf 4
    variable mirror_nf 2
    variable source_nf 4
    variable reference_w 1.0            ;# MRM, MRD
    variable reference_polycov 30       ;# narrow gate contact, clear of the drain column

    # Generator geometry
    variable column 0.3
    variable contact_edge 0.15          ;# first contact centre from the diffusion edge
    variable gate_to_contact 0.19
    variable gate_to_poly 0.22          ;# channel edge to its poly contact centre
}

# PAINT HELPERS
proc fill_mux::rect {layer x1 y1 x2 y2} {
    box values [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
    paint $layer
}

# Height d above the axis in the half with sign s
proc fill_mux::y {s d} {
    variable axis
    return [expr {$axis + $s * $d}]
}

proc fill_mux::hrow {s d x1 x2} {
    variable track
    set y [y $s $d]
    rect metal2 $x1 [- $y [/ $track 2.0]] $x2 [+ $y [/ $track 2.0]]
}

proc fill_mux::vwire {layer x y1 y2 {w ""}} {
    variable column
    if {$w eq ""} {
        set w $column
    }
    rect $layer [- $x [/ $w 2.0]] $y1 [+ $x [/ $w 2.0]] $y2
}

proc fill_mux::via {kind x y} {
    variable via_pad
    variable via_cut
    set h [/ $via_pad 2.0]
    set c [/ $via_cut 2.0]
    if {$kind eq "via1"} {
        set layers {metal1 metal2}
    } else {
        set layers {metal2 metal3}
    }
    foreach layer $layers {
        rect $layer [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
    }
    rect $kind [- $x $c] [- $y $c] [+ $x $c] [+ $y $c]
}

proc fill_mux::label_pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Place a generated device so that its first diffusion contact is centred at x and its channel at
# height d of half s. The n half gets the mirror image, so its gate contacts face the other way.
proc fill_mux::device {name kind s x d params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    if {$s < 0} {
        upsidedown
    }
    if {[dict get $params nf] == 1} {
        goto $name/D
    } else {
        goto $name/D0
    }
    lassign [box values] label_x label_y
    select cell $name
    set dx [- $x $label_x]
    set dy [- [y $s $d] $label_y]
    if {$dx >= 0} {move e ${dx}um} else {move w [- $dx]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [- $dy]um}
    select clear
}

proc fill_mux::mos {w l nf gate_side} {
    set params [list w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0]
    if {$gate_side eq "top"} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    if {$nf > 1} {
        lappend params conn_gates 1
    }
    return $params
}

# Contact centre i of a device whose first contact is at x
proc fill_mux::contact_x {x l i} {
    variable gate_to_contact
    return [expr {$x + $i * ($l + 2 * $gate_to_contact)}]
}

proc fill_mux::gate_x {x l i} {
    variable gate_to_contact
    return [expr {$x + $gate_to_contact + $l / 2.0 + $i * ($l + 2 * $gate_to_contact)}]
}

# SWITCH UNIT
# A row of single-finger devices, each given as {width nmos_gate pmos_gate left_row right_row}.
# A gate is "a" (on, sh) or "b" (on_b, sh_b), and a row is a height in the unit's own half. The
# NMOS sit just inside the p ring with the PMOS above them. Each contact column carries one net
# from the NMOS to the PMOS as a single Metal1 line with a via on its row.
proc fill_mux::switch_unit {tag s x0 devices} {
    variable switch_l
    variable device_pitch
    variable switch_base
    variable pmos_base
    variable axis_row
    variable row_gate
    variable row_gate_b
    variable contact_edge
    variable gate_to_poly

    set i 0
    foreach spec $devices {
        lassign $spec w nmos_gate pmos_gate left right
        set x [+ $x0 [* $i $device_pitch] $contact_edge]
        device ${tag}n$i sg13_hv_nmos $s $x [+ $switch_base [/ $w 2.0]] [mos $w $switch_l 1 bottom]
        device ${tag}p$i sg13_hv_pmos $s $x [+ $pmos_base [/ $w 2.0]] [mos $w $switch_l 1 top]

        # Source and drain columns
        foreach j {0 1} row [list $left $right] {
            set cx [contact_x $x $switch_l $j]
            vwire metal1 $cx [y $s [+ $switch_base [/ $w 2.0]]] [y $s [+ $pmos_base [/ $w 2.0]]]
            via via1 $cx [y $s $row]
        }

        # NMOS gate down to the shared axis rows, PMOS gate up to its own half's gate rows
        set gx [gate_x $x $switch_l 0]
        set gate_y [- $switch_base $gate_to_poly]
        vwire metal1 $gx [y $s $gate_y] [y [- $s] $gate_y]
        via via1 $gx [y [expr {$nmos_gate eq "a" ? 1 : -1}] $axis_row]
        set row [expr {$pmos_gate eq "a" ? $row_gate : $row_gate_b}]
        vwire metal1 $gx [y $s [+ $pmos_base $w $gate_to_poly]] [y $s $row]
        via via1 $gx [y $s $row]
        incr i
    }
}

# REPLICA HALF
# MRP or MRN, half of MRT and MRB, and MRS1 or MRS2. LVS merges the halves of MRT and MRB. Gate
# contacts face away from the axis.
proc fill_mux::replica_half {tag s} {
    foreach name [info vars ::fill_mux::*] {
        variable [namespace tail $name]
    }
    set tail [y 1 $axis_row]
    set ground [y -1 $axis_row]

    # Diode load
    set x [+ $mrp_x $contact_edge]
    set centre [+ $nmos_base [/ $load_w 2.0]]
    set bar [+ $nmos_base $load_w $gate_to_poly]
    device ${tag}_load sg13_hv_nmos $s $x $centre [mos $load_w $load_l $load_nf top]
    for {set i 0} {$i <= $load_nf} {incr i} {
        set cx [contact_x $x $load_l $i]
        if {$i % 2 == 0} {
            vwire metal1 $cx [y $s $centre] [y $s $bar]
        } else {
            vwire metal1 $cx [y $s $centre] $tail
            via via1 $cx $tail
        }
    }
    vwire metal1 $x [y $s $bar] [y $s [+ $pmos_base [/ $bias_w 2.0]]]
    via via1 $x [y $s $row_rep]

    # Tail half
    set x [+ $mrt_x $contact_edge]
    set centre [+ $nmos_base [/ $bias_w 2.0]]
    set bar [+ $nmos_base $bias_w $gate_to_poly]
    device ${tag}_tail sg13_hv_nmos $s $x $centre [mos $bias_w $bias_l $tail_nf top]
    for {set i 0} {$i <= $tail_nf} {incr i} {
        set cx [contact_x $x $bias_l $i]
        set row [expr {$i % 2 == 0 ? $tail : $ground}]
        vwire metal1 $cx [y $s $centre] $row
        via via1 $cx $row
    }
    set gx [gate_x $x $bias_l 0]
    vwire metal1 $gx [y $s $bar] [y $s $row_a]
    via via1 $gx [y $s $row_a]

    # Bias diode half
    set x [+ $mrb_x $contact_edge]
    device ${tag}_bias sg13_hv_nmos $s $x $centre [mos $bias_w $bias_l $mirror_nf top]
    for {set i 0} {$i <= $mirror_nf} {incr i} {
        set cx [contact_x $x $bias_l $i]
        if {$i % 2 == 0} {
            vwire metal1 $cx [y $s $centre] [y $s $bar]
        } else {
            vwire metal1 $cx [y $s $centre] $ground
            via via1 $cx $ground
        }
    }
    vwire metal1 $x [y $s $bar] [y $s $row_a]
    via via1 $x [y $s $row_a]

    # Source, drains down to the rep row, sources up to the avdd row on Metal2
    set x [+ $mrs_x $contact_edge]
    set centre [+ $pmos_base [/ $bias_w 2.0]]
    device ${tag}_source sg13_hv_pmos $s $x $centre [mos $bias_w $bias_l $source_nf top]
    for {set i 0} {$i <= $source_nf} {incr i} {
        set cx [contact_x $x $bias_l $i]
        if {$i % 2 == 0} {
            vwire metal1 $cx [y $s $centre] [y $s $row_rep]
            via via1 $cx [y $s $row_rep]
        } else {
            via via1 $cx [y $s $centre]
            vwire metal2 $cx [y $s $centre] [y $s $row_gate]
        }
    }
    set gx [gate_x $x $bias_l 0]
    vwire metal1 $gx [y $s [+ $pmos_base $bias_w $gate_to_poly]] [y $s $row_gate_b]
    via via1 $gx [y $s $row_gate_b]
}

# REFERENCE
# Single fingers, as in the schematic. MRM is centred on the axis. MRD needs an n-well, so it sits
# in the p half east of MRS1 and above the int row, where rep_p and int_p pass no device that rep_n
# and int_n lack.
proc fill_mux::reference {} {
    foreach name [info vars ::fill_mux::*] {
        variable [namespace tail $name]
    }
    set params [concat [mos $reference_w $bias_l 1 top] polycov $reference_polycov]
    set ground [y -1 $axis_row]

    # Sink
    set x [+ $mrm_x $contact_edge]
    device rm_sink sg13_hv_nmos 1 $x 0 $params
    vwire metal1 $x $axis [y 1 $row_bias]
    via via1 $x [y 1 $row_bias]
    set cx [contact_x $x $bias_l 1]
    via via1 $cx $ground
    set gx [gate_x $x $bias_l 0]
    vwire metal1 $gx [+ $axis [/ $reference_w 2.0] $gate_to_poly] [y 1 $row_a]
    via via1 $gx [y 1 $row_a]

    # Diode, source up to the avdd row on Metal2
    set x [+ $mrd_x $contact_edge]
    set centre [+ $diode_base [/ $reference_w 2.0]]
    device rm_diode sg13_hv_pmos 1 $x $centre $params
    vwire metal1 $x [y 1 $centre] [y 1 $row_gate_b]
    via via1 $x [y 1 $row_gate_b]
    set gx [gate_x $x $bias_l 0]
    vwire metal1 $gx [y 1 [+ $diode_base $reference_w $gate_to_poly]] [y 1 $row_gate_b]
    via via1 $gx [y 1 $row_gate_b]
    set cx [contact_x $x $bias_l 1]
    via via1 $cx [y 1 $centre]
    vwire metal2 $cx [y 1 $centre] [y 1 $row_gate]
}

# TAP RINGS
proc fill_mux::tap_edge {diff cont x1 y1 x2 y2 contacted} {
    variable tap
    variable tap_cut
    variable tap_metal
    lassign [list [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]] x1 y1 x2 y2
    rect $diff $x1 $y1 $x2 $y2
    if {!$contacted} {
        return
    }
    set inset [/ [- $tap $tap_cut] 2.0]
    set metal_inset [/ [- $tap $tap_metal] 2.0]
    if {[- $x2 $x1] > [- $y2 $y1]} {
        rect metal1 $x1 [+ $y1 $metal_inset] $x2 [- $y2 $metal_inset]
        rect $cont [+ $x1 $inset] [+ $y1 $inset] [- $x2 $inset] [- $y2 $inset]
    } else {
        rect metal1 [+ $x1 $metal_inset] $y1 [- $x2 $metal_inset] $y2
        rect $cont [+ $x1 $inset] [+ $y1 $inset] [- $x2 $inset] [- $y2 $inset]
    }
}

proc fill_mux::tap_island {cont x yc} {
    variable island
    variable island_length
    variable tap_cut
    set c [/ $tap_cut 2.0]
    set h [/ $island_length 2.0]
    rect metal1 [- $x [/ $island 2.0]] [- $yc $h] [+ $x [/ $island 2.0]] [+ $yc $h]
    rect $cont [- $x $c] [- $yc $c] [+ $x $c] [+ $yc $c]
}

# DRAWING
proc fill_mux::draw {} {
    foreach name [info vars ::fill_mux::*] {
        variable [namespace tail $name]
    }
    set top [* 2 $axis]
    set half [/ $track 2.0]
    set ring_east_out [+ $ring_east $tap]

    # SWITCHES
    # The short switch is drawn as two parallel halves, one in each half of the cell. That way
    # rep_p and rep_n each cross the axis once, along mirrored paths.
    foreach s {1 -1} tag {p n} {
        switch_unit on$tag $s $unit_on [list \
            [list $dummy_w b a $row_a $row_a] \
            [list $switch_w a b $row_a $row_int] \
            [list $dummy_w b a $row_int $row_int]]
        switch_unit off$tag $s $unit_off [list \
            [list $dummy_w a b $row_a $row_a] \
            [list $switch_w b a $row_a $row_rep] \
            [list $dummy_w a b $row_rep $row_rep]]
        switch_unit short$tag $s $unit_short [list \
            [list $dummy_w b a $row_rep $row_rep] \
            [list $dummy_w a b $row_rep $row_a]]
        replica_half r$tag $s
    }
    reference

    # AXIS ROWS
    set first_gate [gate_x [+ $unit_on $contact_edge] $switch_l 0]
    set last_gate [gate_x [+ $unit_off $contact_edge [* 2 $device_pitch]] $switch_l 0]
    set short_end [+ $x_sh_b $half]
    set tail_start [- [contact_x [+ $mrp_x $contact_edge] $load_l 1] $half]
    set tail_end [+ [contact_x [+ $mrt_x $contact_edge] $bias_l $tail_nf] $half]
    set ground_start [- [contact_x [+ $mrt_x $contact_edge] $bias_l 1] $half]
    foreach s {1 -1} {
        hrow $s $axis_row [- $first_gate $half] [+ $last_gate $half]
        hrow $s $axis_row [- $x_sh $half] $short_end
    }
    hrow 1 $axis_row $tail_start $tail_end
    hrow -1 $axis_row $ground_start [+ $x_vss [/ $strap 2.0]]

    # SIGNAL AND GATE ROWS
    set a_end [+ [contact_x [+ $unit_off $contact_edge $device_pitch] $switch_l 0] $half]
    set far_end [+ [contact_x [+ $unit_short $contact_edge $device_pitch] $switch_l 1] $half]
    set rep_start [- [contact_x [+ $unit_off $contact_edge $device_pitch] $switch_l 1] $half]
    set rep_end [+ [contact_x [+ $mrs_x $contact_edge] $bias_l $source_nf] $half]
    set int_start [- [contact_x [+ $unit_on $contact_edge $device_pitch] $switch_l 1] $half]
    set ib_end [+ [gate_x [+ $mrm_x $contact_edge] $bias_l 0] $half]
    set bias_end [+ $mrm_x $contact_edge $half]
    set gate_end [+ [gate_x [+ $unit_off $contact_edge $device_pitch] $switch_l 0] $half]
    set gate_b_start [- [gate_x [+ $unit_on $contact_edge $device_pitch] $switch_l 0] $half]
    set short_gate_end [+ [gate_x [+ $unit_short $contact_edge] $switch_l 0] $half]
    set short_gate_b_start [- [gate_x [+ $unit_short $contact_edge $device_pitch] $switch_l 0] $half]
    set avdd_start [- [contact_x [+ $mrs_x $contact_edge] $bias_l 1] $half]
    set bp_start [- [gate_x [+ $mrs_x $contact_edge] $bias_l 0] $half]
    foreach s {1 -1} {
        hrow $s $row_a 0 $a_end
        hrow $s $row_a [- $x_cross_p $half] $far_end
        hrow $s $row_a [- $x_ib $half] $ib_end
        hrow $s $row_bias [- $x_rep_bp $half] $bias_end
        hrow $s $row_rep $rep_start $rep_end
        hrow $s $row_int $int_start $width
        hrow $s $row_gate [- $first_gate $half] $gate_end
        hrow $s $row_gate [- $x_sh $half] $short_gate_end
        hrow $s $row_gate $avdd_start [+ $x_avdd [/ $strap 2.0]]
        hrow $s $row_gate_b $gate_b_start [+ $last_gate $half]
        hrow $s $row_gate_b $short_gate_b_start $short_end
        hrow $s $row_gate_b $bp_start [+ $x_rep_bp $half]
    }

    # CROSSOVERS OF THE SHORT SWITCH
    foreach x [list $x_cross_p $x_cross_n] s {1 -1} {
        vwire metal3 $x [+ [y $s $row_rep] [* $s $half]] [- [y [- $s] $row_a] [* $s $half]] $spine
        via via2 $x [y $s $row_rep]
        via via2 $x [y [- $s] $row_a]
    }

    # TAP RINGS
    set ring_top [+ $pring_inner $tap]
    tap_edge hvpsd hvpsc $ring_west [y -1 $ring_top] [+ $ring_west $tap] [y 1 $ring_top] 1
    tap_edge hvpsd hvpsc $ring_east [y -1 $ring_top] $ring_east_out [y 1 $ring_top] 1
    foreach s {1 -1} {
        tap_edge hvpsd hvpsc $ring_west [y $s $pring_inner] $ring_east_out [y $s $ring_top] 0
        foreach x $pring_taps {
            tap_island hvpsc $x [y $s [+ $pring_inner [/ $tap 2.0]]]
        }

        set outer [+ $nring_outer $tap]
        rect nwell [- $ring_west $nwell_margin] [y $s [- $nring_inner $nwell_margin]] \
            [+ $ring_east_out $nwell_margin] [y $s [+ $outer $nwell_margin]]
        tap_edge hvnsd hvnsc $ring_west [y $s $nring_inner] $ring_east_out [y $s [+ $nring_inner $tap]] 0
        foreach x $nring_taps {
            tap_island hvnsc $x [y $s [+ $nring_inner [/ $tap 2.0]]]
        }
        tap_edge hvnsd hvnsc $ring_west [y $s $nring_outer] $ring_east_out [y $s $outer] 1
        tap_edge hvnsd hvnsc $ring_west [y $s $nring_inner] [+ $ring_west $tap] [y $s $outer] 1
        tap_edge hvnsd hvnsc $ring_east [y $s $nring_inner] $ring_east_out [y $s $outer] 1
        via via1 [+ $ring_east [/ $tap 2.0]] [y $s $row_gate]
    }
    via via1 [+ $ring_east [/ $tap 2.0]] [y -1 $axis_row]

    # RAILS
    # Labelled before the south pins, which lie under the vss rail and would join its selection
    label_pin vss metal3 0 0 $width $rail
    label_pin avdd metal3 0 [- $top $rail] $width $top
    set ring_y [y 1 [+ $nring_outer [/ $tap 2.0]]]
    for {set x $rail_via_start} {$x < $ring_east} {set x [+ $x $rail_via_pitch]} {
        via via1 $x $ring_y
        vwire metal2 $x $ring_y [+ [- $top $rail] $via_pad]
        via via2 $x [+ [- $top $rail] [/ $via_pad 2.0]]
    }
    vwire metal3 $x_vss 0 [+ [y 1 $row_gate_b] $half] $strap
    via via2 $x_vss [y -1 $axis_row]
    vwire metal3 $x_avdd [- [y -1 $row_gate_b] $half] $top $strap
    foreach s {1 -1} {
        via via2 $x_avdd [y $s $row_gate]
    }

    # GATE SPINES
    # Every vertical Metal3 line spans both outer gate rows, which keeps the crossings of the a,
    # int and rep rows equal in the two halves.
    set spine_top [+ [y 1 $row_gate_b] $half]
    set south_via [+ $rail $rail_gap $half]
    foreach x [list $x_on $x_on_b $x_sh $x_sh_b $x_ib] \
            name {on on_b sh sh_b ib} \
            axis_side {1 -1 1 -1 0} \
            row [list $row_gate $row_gate_b $row_gate $row_gate_b $row_a] {
        vwire metal2 $x 0 $south_stub $pin
        via via2 $x $south_via
        vwire metal3 $x [- $south_via $half] $spine_top $spine
        if {$axis_side != 0} {
            via via2 $x [y $axis_side $axis_row]
        }
        foreach s {1 -1} {
            via via2 $x [y $s $row]
        }
        label_pin $name metal2 [- $x [/ $pin 2.0]] 0 [+ $x [/ $pin 2.0]] $pin
    }
    vwire metal3 $x_rep_bp [- [y -1 $row_gate_b] $half] $spine_top $spine
    foreach s {1 -1} {
        via via2 $x_rep_bp [y $s $row_bias]
        via via2 $x_rep_bp [y $s $row_gate_b]
    }

    # PINS
    set p [/ $pin 2.0]
    foreach s {1 -1} tag {p n} {
        set ya [y $s $row_a]
        set yi [y $s $row_int]
        label_pin a_$tag metal2 0 [- $ya $p] $pin [+ $ya $p]
        label_pin int_$tag metal2 [- $width $pin] [- $yi $p] $width [+ $yi $p]
    }
}

proc draw_fill_mux {} {
    load fill_mux
    fill_mux::draw
    select top cell
}
