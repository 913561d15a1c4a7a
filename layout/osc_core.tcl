# ============================================================================
# osc_core.tcl    Magic layout of the oscillator core
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes (um), one line each, as in circuits/osc_core.sp
# ----------------------------------------------------------------------------
set nmos_pair_w       128      ;# XMN1, XMN2 total width
set nmos_pair_nf      16
set pmos_pair_w       192      ;# XMP1, XMP2 total width
set pmos_pair_nf      48
set pair_l            0.15
set couple_n          25       ;# XCN1, XCN2 side
set couple_p          27       ;# XCP1, XCP2 side
set tail_cap          30       ;# XCT1, XCT2 side
set fixed_cap         24.01    ;# XCF1, XCF2 side
set bias_w            0.35     ;# every res_high_po of the core
set bias_n_l          5        ;# XRN1, XRN2
set bias_p_l          6        ;# XRP1, XRP2
set band_cap          {7.38 10.47 14.77}  ;# XCB0 to XCB2 side
set band_w            {12 24 48}           ;# XMB0 to XMB2 total width
set band_nf           {4 8 16}
set band_res_l        20       ;# XRB*
set var_w             5        ;# every tuning varactor unit
set var_l             0.18
set upper_units       13       ;# XVUP, XVUN
set middle_units      8        ;# XVMP, XVMN
set lower_units       17       ;# XVLP, XVLN

# ----------------------------------------------------------------------------
# Layout rules of this script (um)
# ----------------------------------------------------------------------------
set halves            2        ;# each pair transistor is drawn as two halves, ABBA
set unit_gap          1.2      ;# between the halves of a pair row
set bus_w             1.6      ;# OUTP and OUTN buses in metal 3
set trunk_w           7.0      ;# OUTP and OUTN trunks in metal 4
set trunk_overlap     2.7      ;# trunk over the top plates of its column
set tail_w            4.0      ;# TAIL in metal 4
set gate_w            0.4      ;# gate buses in metal 1
set cap_gap           1.5
set rail_w            0.4      ;# supply rails in metal 2
set strap_w           2.0      ;# VSS straps in metal 2
set band_split        0.15     ;# half the gap between drain and source bands, wide-metal spacing
set var_pitch         2.78     ;# unit pitch of the varactor generator
set row_units         14       ;# most varactor units in one row

set gds_path          build/layout/osc_core.gds

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
proc grid_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid_um [expr {min($x0, $x1)}]] [grid_um [expr {min($y0, $y1)}]] \
        [grid_um [expr {max($x0, $x1)}]] [grid_um [expr {max($y0, $y1)}]]
    paint $layer
}

# Places a generated device with the lower-left corner of its box at x, y
# and returns that box.
proc device {type name x y orient args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$orient eq "mirror"} {sideways}
    move to [grid_um $x] [grid_um $y]
    return [box values]
}

proc res_type {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# Pads of a res_high_po from the generator: metal 1 centres at the ends.
proc res_pads {bbox length} {
    lassign $bbox x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set offset [expr {$length / 2.0 + 1.0}]
    return [list $cx [expr {$cy + $offset}] [expr {$cy - $offset}]]
}

# A contact with both of its metals around it. Magic writes no cut into a
# contact area under 0.26 um (via1) or 0.4 um (via2, via3) across.
proc cut {contact x0 y0 x1 y1} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}} $contact]
    foreach metal $metals {
        rect $metal [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    }
    rect $contact $x0 $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# Pair row
# ----------------------------------------------------------------------------
# Four halves A B B A centred on x = 0, y = yc. Drains of A rise to a metal 3
# bus above the row and drains of B fall to one below. Gates run to metal 1
# buses on the side given by gate_side: B on the inner bus from the gaps
# between the halves, A on the outer bus from the row's ends. Sources share
# one metal 2 band; guard rings carry metal 2 rails.
proc pair_row {kind prefix total_w nf yc gate_side guard_offset} {
    global pair_l halves unit_gap bus_w gate_w rail_w band_split
    set nf_half [expr {$nf / $halves}]
    set finger [expr {double($total_w) / $nf}]
    set pitch [expr {$pair_l + 0.33}]
    set params [list w $finger l $pair_l nf $nf_half viagt 100 viagb 100 viagl 0 viagr 0]

    set names [list ${prefix}A1 ${prefix}B1 ${prefix}B2 ${prefix}A2]
    # generated apart, since Magic loses a new instance drawn over an identical one
    set x 0
    foreach name $names {
        lassign [device sky130_fd_pr__${kind}_01v8 $name $x 0 none {*}$params] bx0 by0 bx1 by1
        set width [expr {$bx1 - $bx0}]
        set height [expr {$by1 - $by0}]
        set x [expr {$x + $width + $unit_gap}]
    }
    set row_w [expr {4 * $width + 3 * $unit_gap}]
    set left [expr {-$row_w / 2.0}]
    set boxes {}
    foreach name $names index {0 1 2 3} {
        select cell $name
        set bx [expr {$left + $index * ($width + $unit_gap)}]
        move to [grid_um $bx] [grid_um [expr {$yc - $height / 2.0}]]
        lappend boxes [box values]
    }
    set row_top [expr {$yc + $height / 2.0}]
    set row_bottom [expr {$yc - $height / 2.0}]
    set half_h [expr {$finger / 2.0}]

    # drain and source bands
    set drain_x {}
    foreach bbox $boxes name $names {
        lassign $bbox bx0 by0 bx1 by1
        set cx [expr {($bx0 + $bx1) / 2.0}]
        set first [expr {$cx - $nf_half / 2.0 * $pitch}]
        for {set k 0} {$k <= $nf_half} {incr k} {
            set sx [expr {$first + $k * $pitch}]
            if {$k % 2} {
                rect via1 [expr {$sx - 0.13}] [expr {$yc + 0.2}] [expr {$sx + 0.13}] [expr {$yc + $half_h - 0.1}]
            } else {
                rect via1 [expr {$sx - 0.13}] [expr {$yc - $half_h + 0.1}] [expr {$sx + 0.13}] [expr {$yc - 0.2}]
            }
        }
        set last [expr {$first + $nf_half * $pitch}]
        rect metal2 [expr {$first - 0.13}] [expr {$yc + $band_split}] [expr {$last + 0.13}] [expr {$yc + $half_h}]
        set dx0 [expr {$first + $pitch - 0.2}]
        set dx1 [expr {$last - $pitch + 0.2}]
        rect via2 $dx0 [expr {$yc + $band_split}] $dx1 [expr {$yc + $half_h}]
        lappend drain_x [list $dx0 $dx1]
    }
    set row_left [lindex $boxes 0 0]
    set row_right [lindex $boxes 3 2]
    rect metal2 $row_left [expr {$yc - $half_h}] $row_right [expr {$yc - $band_split}]

    # drains to the buses
    set above_y0 [expr {$row_top + 0.3}]
    set above_y1 [expr {$above_y0 + $bus_w}]
    set below_y1 [expr {$row_bottom - 0.3}]
    set below_y0 [expr {$below_y1 - $bus_w}]
    foreach span $drain_x side {A B B A} {
        lassign $span dx0 dx1
        if {$side eq "A"} {
            rect metal3 $dx0 [expr {$yc + $band_split}] $dx1 $above_y1
        } else {
            rect metal3 $dx0 $below_y0 $dx1 [expr {$yc + $half_h}]
        }
    }

    # gate straps and their risers in the gaps
    set riser_x [list \
        [expr {$row_left - $unit_gap / 2.0}] \
        [expr {[lindex $boxes 0 2] + $unit_gap / 2.0}] \
        [expr {[lindex $boxes 3 0] - $unit_gap / 2.0}] \
        [expr {$row_right + $unit_gap / 2.0}]]
    set strap_y0 [expr {$half_h + 0.16}]
    set strap_y1 [expr {$half_h + 0.45}]
    if {$gate_side eq "up"} {
        set inner_y0 [expr {$row_top + 0.3}]
        set inner_y1 [expr {$inner_y0 + $gate_w}]
        set outer_y0 [expr {$inner_y1 + 0.3}]
        set outer_y1 [expr {$outer_y0 + $gate_w}]
    } else {
        set inner_y1 [expr {$row_bottom - 0.3}]
        set inner_y0 [expr {$inner_y1 - $gate_w}]
        set outer_y1 [expr {$inner_y0 - 0.3}]
        set outer_y0 [expr {$outer_y1 - $gate_w}]
    }
    foreach bbox $boxes rx $riser_x side {A B B A} {
        lassign $bbox bx0 by0 bx1 by1
        set cx [expr {($bx0 + $bx1) / 2.0}]
        set sx0 [expr {min($rx - 0.15, $cx - $nf_half / 2.0 * $pitch)}]
        set sx1 [expr {max($rx + 0.15, $cx + $nf_half / 2.0 * $pitch)}]
        rect metal1 $sx0 [expr {$yc + $strap_y0}] $sx1 [expr {$yc + $strap_y1}]
        rect metal1 $sx0 [expr {$yc - $strap_y1}] $sx1 [expr {$yc - $strap_y0}]
        if {$side eq "A"} {
            set reach [expr {$gate_side eq "up" ? $outer_y1 : $outer_y0}]
        } else {
            set reach [expr {$gate_side eq "up" ? $inner_y1 : $inner_y0}]
        }
        set far [expr {$gate_side eq "up" ? $yc - $strap_y1 : $yc + $strap_y1}]
        rect metal1 [expr {$rx - 0.15}] $far [expr {$rx + 0.15}] $reach
    }
    rect metal1 [expr {[lindex $riser_x 1] - 0.15}] $inner_y0 [expr {[lindex $riser_x 2] + 0.15}] $inner_y1
    rect metal1 [expr {[lindex $riser_x 0] - 0.15}] $outer_y0 [expr {[lindex $riser_x 3] + 0.15}] $outer_y1

    # guard rails
    set rail_c [expr {$half_h + $guard_offset}]
    foreach bbox $boxes {
        lassign $bbox bx0 by0 bx1 by1
        foreach sign {1 -1} {
            set c [expr {$yc + $sign * $rail_c}]
            rect via1 [expr {$bx0 + 0.6}] [expr {$c - 0.13}] [expr {$bx1 - 0.6}] [expr {$c + 0.13}]
        }
    }

    return [dict create left $row_left right $row_right top $row_top bottom $row_bottom \
        yc $yc half_h $half_h rail_c $rail_c riser $riser_x \
        above [list $above_y0 $above_y1] below [list $below_y0 $below_y1] \
        inner [list $inner_y0 $inner_y1] outer [list $outer_y0 $outer_y1] \
        drains $drain_x unit_w $width boxes $boxes]
}

# Horizontal rails over the guard rings, from x0 to x1.
proc rails {row x0 x1} {
    global rail_w
    set yc [dict get $row yc]
    set rail_c [dict get $row rail_c]
    foreach sign {1 -1} {
        set c [expr {$yc + $sign * $rail_c}]
        rect metal2 $x0 [expr {$c - $rail_w / 2.0}] $x1 [expr {$c + $rail_w / 2.0}]
    }
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
load osc_core -silent
units microns
snap internal
drc off

# ----------------------------------------------------------------------------
# PMOS pair, row centre at y = 0, gates upward
# ----------------------------------------------------------------------------
# The generators put the guard ring's metal 1 bar 0.83 um (pfet) or
# 0.785 um (nfet) beyond the fingers; the rails sit on it.
set prow [pair_row pfet XMP $pmos_pair_w $pmos_pair_nf 0 up 0.83]
set p_left [dict get $prow left]
set p_right [dict get $prow right]
set p_top [dict get $prow top]
set p_bottom [dict get $prow bottom]

# nwell across the gaps
foreach pair {{0 1} {1 2} {2 3}} {
    set a [lindex [dict get $prow boxes] [lindex $pair 0]]
    set b [lindex [dict get $prow boxes] [lindex $pair 1]]
    rect nwell [expr {[lindex $a 2] - 0.3}] [lindex $a 1] [expr {[lindex $b 0] + 0.3}] [lindex $a 3]
}

# VDD: rails and source band joined at both ends
set vdd_x0 [expr {$p_left - $unit_gap - 0.8}]
set vdd_x1 [expr {$p_right + $unit_gap + 0.8}]
rails $prow $vdd_x0 $vdd_x1
set half_h [dict get $prow half_h]
rect metal2 $vdd_x0 [expr {-$half_h}] $p_left [expr {-$band_split}]
rect metal2 $p_right [expr {-$half_h}] $vdd_x1 [expr {-$band_split}]
set rail_c [dict get $prow rail_c]
foreach x [list $vdd_x0 [expr {$vdd_x1 - 0.8}]] {
    rect metal2 $x [expr {-$rail_c - $rail_w / 2.0}] [expr {$x + 0.8}] [expr {$rail_c + $rail_w / 2.0}]
}

# ----------------------------------------------------------------------------
# PMOS bias resistors above the gate buses
# ----------------------------------------------------------------------------
set unit_w [dict get $prow unit_w]
set rp_x [expr {($unit_w + $unit_gap) / 2.0}]
set rp_type [res_type $bias_w]
set rp_bottom [expr {[lindex [dict get $prow above] 1] + 0.8}]
set rp1 [device $rp_type XRP1 0 $rp_bottom none l $bias_p_l]
set rp_width [expr {[lindex $rp1 2] - [lindex $rp1 0]}]
select cell XRP1
move to [grid_um [expr {$rp_x - $rp_width / 2.0}]] [grid_um $rp_bottom]
set rp1 [box values]
set rp2 [device $rp_type XRP2 [expr {-$rp_x - $rp_width / 2.0}] $rp_bottom none l $bias_p_l]
lassign [res_pads $rp1 $bias_p_l] rp1_x rp1_top rp1_bot
lassign [res_pads $rp2 $bias_p_l] rp2_x rp2_top rp2_bot

# GPP: RP1 straight down onto the outer bus
set gpp_bus [dict get $prow outer]
rect metal1 [expr {$rp1_x - 0.15}] [lindex $gpp_bus 0] [expr {$rp1_x + 0.15}] $rp1_bot
# GPN: RP2 over the outer bus in metal 2 to the inner bus
set gpn_bus [dict get $prow inner]
cut via1 [expr {$rp2_x - 0.15}] [expr {$rp2_bot - 0.2}] [expr {$rp2_x + 0.15}] [expr {$rp2_bot + 0.2}]
cut via1 [expr {$rp2_x - 0.15}] [expr {[lindex $gpn_bus 0] + 0.05}] [expr {$rp2_x + 0.15}] [expr {[lindex $gpn_bus 1] - 0.05}]
rect metal2 [expr {$rp2_x - 0.2}] [lindex $gpn_bus 0] [expr {$rp2_x + 0.2}] [expr {$rp2_bot + 0.3}]
set gpn_route_y $rp2_bot
# VBP across the top pads
rect metal1 [expr {$rp2_x - 0.15}] [expr {$rp2_top - 0.15}] [expr {$rp1_x + 0.15}] [expr {$rp2_top + 0.15}]
set vbp_pad [list [expr {$rp2_x + 0.5}] [expr {$rp2_top - 0.15}] [expr {$rp1_x - 0.5}] [expr {$rp2_top + 0.15}]]
set p_summit [lindex $rp1 3]

# ----------------------------------------------------------------------------
# NMOS pair, gates downward
# ----------------------------------------------------------------------------
# The row is first drawn at y = 0 to learn its height, then moved under the
# PMOS row so that the coupling capacitors of both pairs fit in the side
# columns.
set n_box [device sky130_fd_pr__nfet_01v8 XMNPROBE 0 0 none w [expr {double($nmos_pair_w) / $nmos_pair_nf}] l $pair_l nf [expr {$nmos_pair_nf / $halves}] viagt 100 viagb 100 viagl 0 viagr 0]
set n_half [expr {([lindex $n_box 3] - [lindex $n_box 1]) / 2.0}]
select cell XMNPROBE
delete
# row centre to RN2's upper pad, which carries GNN to XCN2
set gnn_drop [expr {$n_half + 0.3 + $bus_w + 0.8 + 1.91}]
set yn_natural [expr {$p_bottom - 0.3 - $bus_w - 1.0 - $bus_w - 0.3 - $n_half}]
set yn_fit [expr {$gpn_route_y - $couple_p / 2.0 - 0.2 - $cap_gap - $couple_n / 2.0 - 0.2 + $gnn_drop}]
set yn [expr {min($yn_natural, $yn_fit)}]
set nrow [pair_row nfet XMN $nmos_pair_w $nmos_pair_nf $yn down 0.785]
set n_left [dict get $nrow left]
set n_right [dict get $nrow right]
set n_top [dict get $nrow top]
set n_bottom [dict get $nrow bottom]

# TAIL: source band up to metal 4 in the middle gap
set nh [dict get $nrow half_h]
cut via2 -0.4 [expr {$yn - $nh + 0.1}] 0.4 [expr {$yn - $band_split - 0.1}]
cut via3 -0.4 [expr {$yn - $nh + 0.1}] 0.4 [expr {$yn - $band_split - 0.1}]

# ----------------------------------------------------------------------------
# NMOS bias resistors below the gate buses
# ----------------------------------------------------------------------------
set rn_x [expr {([dict get $nrow unit_w] + $unit_gap) / 2.0}]
set rn_type [res_type $bias_w]
set rn_top [expr {[lindex [dict get $nrow below] 0] - 0.8}]
set rn1 [device $rn_type XRN1 0 0 none l $bias_n_l]
set rn_width [expr {[lindex $rn1 2] - [lindex $rn1 0]}]
set rn_height [expr {[lindex $rn1 3] - [lindex $rn1 1]}]
select cell XRN1
move to [grid_um [expr {$rn_x - $rn_width / 2.0}]] [grid_um [expr {$rn_top - $rn_height}]]
set rn1 [box values]
set rn2 [device $rn_type XRN2 [expr {-$rn_x - $rn_width / 2.0}] [expr {$rn_top - $rn_height}] none l $bias_n_l]
lassign [res_pads $rn1 $bias_n_l] rn1_x rn1_top rn1_bot
lassign [res_pads $rn2 $bias_n_l] rn2_x rn2_top rn2_bot

set gnp_bus [dict get $nrow outer]
set gnn_bus [dict get $nrow inner]
rect metal1 [expr {$rn1_x - 0.15}] $rn1_top [expr {$rn1_x + 0.15}] [lindex $gnp_bus 1]
cut via1 [expr {$rn2_x - 0.15}] [expr {$rn2_top - 0.2}] [expr {$rn2_x + 0.15}] [expr {$rn2_top + 0.2}]
cut via1 [expr {$rn2_x - 0.15}] [expr {[lindex $gnn_bus 0] + 0.05}] [expr {$rn2_x + 0.15}] [expr {[lindex $gnn_bus 1] - 0.05}]
rect metal2 [expr {$rn2_x - 0.2}] [expr {$rn2_top - 0.3}] [expr {$rn2_x + 0.2}] [lindex $gnn_bus 1]
set gnn_route_y $rn2_top
rect metal1 [expr {$rn2_x - 0.15}] [expr {$rn2_bot - 0.15}] [expr {$rn1_x + 0.15}] [expr {$rn2_bot + 0.15}]
set vbn_pad [list [expr {$rn2_x + 0.5}] [expr {$rn2_bot - 0.15}] [expr {$rn1_x - 0.5}] [expr {$rn2_bot + 0.15}]]

# ----------------------------------------------------------------------------
# Tail capacitors under the NMOS resistors
# ----------------------------------------------------------------------------
set ct_top [expr {[lindex $rn1 1] - $cap_gap}]
set ct_right [device sky130_fd_pr__cap_mim_m3_1 XCT2 0 0 none w $tail_cap l $tail_cap]
set ct_w [expr {[lindex $ct_right 2] - [lindex $ct_right 0]}]
set ct_h [expr {[lindex $ct_right 3] - [lindex $ct_right 1]}]
select cell XCT2
move to [grid_um [expr {$cap_gap / 2.0}]] [grid_um [expr {$ct_top - $ct_h}]]
set ct_right [box values]
set ct_left [device sky130_fd_pr__cap_mim_m3_1 XCT1 [expr {-$cap_gap / 2.0 - $ct_w}] [expr {$ct_top - $ct_h}] mirror w $tail_cap l $tail_cap]
set ct_bottom [lindex $ct_right 1]

# TAIL down from the row onto the inner parts of both top plates, whose
# bottom-plate contacts face outward
rect metal4 [expr {-$tail_w / 2.0}] [expr {$yn - $band_split}] [expr {$tail_w / 2.0}] [expr {$ct_top - 1.0}]
rect metal4 [expr {-$cap_gap / 2.0 - 6.0}] [expr {$ct_top - 6.0}] [expr {$cap_gap / 2.0 + 6.0}] [expr {$ct_top - 1.0}]
set tail_pad [list [expr {-$tail_w / 2.0}] [expr {$ct_top + 0.5}] [expr {$tail_w / 2.0}] [expr {$ct_top + 1.5}]]

# ----------------------------------------------------------------------------
# Side columns
# ----------------------------------------------------------------------------
# Capacitors whose top plate is OUTP stand in the left column and those on
# OUTN in the right one, mirrored, with their bottom-plate contacts outward.
# Each trunk lies over the inner edge of its column's top plates; the buses
# land on its free inner part.
set center_half [expr {max($vdd_x1, $n_right + $unit_gap + 0.8, $cap_gap / 2.0 + $ct_w) + 1.5}]
set plate_inner [expr {$center_half + $trunk_w - $trunk_overlap}]

proc cap_pair {left_name right_name side cy} {
    global plate_inner
    set right [device sky130_fd_pr__cap_mim_m3_1 $right_name 0 0 none w $side l $side]
    set w [expr {[lindex $right 2] - [lindex $right 0]}]
    set h [expr {[lindex $right 3] - [lindex $right 1]}]
    select cell $right_name
    move to [grid_um $plate_inner] [grid_um [expr {$cy - $h / 2.0}]]
    set right [box values]
    set left [device sky130_fd_pr__cap_mim_m3_1 $left_name [expr {-$plate_inner - $w}] [expr {$cy - $h / 2.0}] mirror w $side l $side]
    return [list $left $right]
}

# Metal 3 tab from the inner plate edge of a column at height y, and its
# contact down to metal 2; sign -1 is the left column.
proc inner_tab {y sign} {
    global plate_inner
    set x0 [expr {$sign * ($plate_inner + 0.5)}]
    set x1 [expr {$sign * ($plate_inner - 1.6)}]
    rect metal3 $x0 [expr {$y - 0.4}] $x1 [expr {$y + 0.4}]
    set v0 [expr {$sign * ($plate_inner - 0.5)}]
    set v1 [expr {$sign * ($plate_inner - 1.5)}]
    cut via2 $v0 [expr {$y - 0.2}] $v1 [expr {$y + 0.2}]
    return [expr {$sign * ($plate_inner - 1.0)}]
}

# Metal 3 tab from the outer plate edge of a capacitor out to x, at height y.
proc outer_tab {bbox y x} {
    lassign $bbox x0 y0 x1 y1
    if {$x < $x0} {
        rect metal3 [expr {$x0 + 0.5}] [expr {$y - 0.4}] [expr {$x - 0.4}] [expr {$y + 0.4}]
    } else {
        rect metal3 [expr {$x1 - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# coupling capacitors of the PMOS pair: GPN at the height of RP2's lower pad
lassign [cap_pair XCP2 XCP1 $couple_p $gpn_route_y] cp2 cp1
set x [inner_tab $gpn_route_y -1]
rect metal2 $x [expr {$gpn_route_y - 0.3}] [expr {$rp2_x + 0.2}] [expr {$gpn_route_y + 0.3}]
# GPP mirrors it from RP1's lower pad
cut via1 [expr {$rp1_x - 0.15}] [expr {$rp1_bot - 0.2}] [expr {$rp1_x + 0.15}] [expr {$rp1_bot + 0.2}]
set x [inner_tab $rp1_bot 1]
rect metal2 [expr {$rp1_x - 0.2}] [expr {$rp1_bot - 0.3}] $x [expr {$rp1_bot + 0.3}]

# coupling capacitors of the NMOS pair: GNN at the height of RN2's upper pad
lassign [cap_pair XCN2 XCN1 $couple_n $gnn_route_y] cn2 cn1
set x [inner_tab $gnn_route_y -1]
rect metal2 $x [expr {$gnn_route_y - 0.3}] [expr {$rn2_x + 0.2}] [expr {$gnn_route_y + 0.3}]
# GNP mirrors it from RN1's upper pad
cut via1 [expr {$rn1_x - 0.15}] [expr {$rn1_top - 0.2}] [expr {$rn1_x + 0.15}] [expr {$rn1_top + 0.2}]
set x [inner_tab $rn1_top 1]
rect metal2 [expr {$rn1_x - 0.2}] [expr {$rn1_top - 0.3}] $x [expr {$rn1_top + 0.3}]

# fixed capacitors
set cf_h [expr {$fixed_cap + 0.4}]
set cf_y [expr {[lindex $cn2 1] - $cap_gap - $cf_h / 2.0}]
lassign [cap_pair XCF1 XCF2 $fixed_cap $cf_y] cf1 cf2

# band capacitors, largest first, all below the tail capacitors too
set band_top [expr {min([lindex $cf1 1], $ct_bottom) - $cap_gap}]
set band_y {}
set band_left {}
set band_right {}
foreach bit {2 1 0} {
    set side [lindex $band_cap $bit]
    set cy [expr {$band_top - ($side + 0.4) / 2.0}]
    lassign [cap_pair XCB${bit}P XCB${bit}N $side $cy] left right
    set band_top [expr {[lindex $left 1] - $cap_gap}]
    dict set band_y $bit $cy
    dict set band_left $bit $left
    dict set band_right $bit $right
}

# ----------------------------------------------------------------------------
# Band switches in the middle, at the heights of their capacitors
# ----------------------------------------------------------------------------
set pitch [expr {$pair_l + 0.33}]
set lowest $band_top
foreach bit {2 1 0} {
    set w [lindex $band_w $bit]
    set nf [lindex $band_nf $bit]
    set finger [expr {double($w) / $nf}]
    set cy [dict get $band_y $bit]
    set bbox [device sky130_fd_pr__nfet_01v8 XMB$bit 0 0 none w $finger l $pair_l nf $nf]
    set bw [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set bh [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    select cell XMB$bit
    move to [grid_um [expr {-$bw / 2.0}]] [grid_um [expr {$cy - $bh / 2.0}]]
    set half_h [expr {$finger / 2.0}]
    set first [expr {-$nf / 2.0 * $pitch}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        if {$k % 2} {
            rect via1 [expr {$sx - 0.13}] [expr {$cy + 0.2}] [expr {$sx + 0.13}] [expr {$cy + $half_h - 0.1}]
        } else {
            rect via1 [expr {$sx - 0.13}] [expr {$cy - $half_h + 0.1}] [expr {$sx + 0.13}] [expr {$cy - 0.2}]
        }
    }

    # SB<bit>P to the left column, SB<bit>N to the right one
    set drain_y [expr {$cy + ($half_h + $band_split) / 2.0}]
    set source_y [expr {$cy - ($half_h + $band_split) / 2.0}]
    set x [inner_tab $drain_y -1]
    rect metal2 $x [expr {$cy + $band_split}] [expr {-$first + 0.13}] [expr {$cy + $half_h}]
    set x [inner_tab $source_y 1]
    rect metal2 [expr {$first - 0.13}] [expr {$cy - $half_h}] $x [expr {$cy - $band_split}]

    # gate straps joined on the left
    set rx [expr {-$bw / 2.0 - 0.6}]
    rect metal1 [expr {$rx - 0.15}] [expr {$cy + $half_h + 0.16}] [expr {-$first}] [expr {$cy + $half_h + 0.45}]
    rect metal1 [expr {$rx - 0.15}] [expr {$cy - $half_h - 0.45}] [expr {-$first}] [expr {$cy - $half_h - 0.16}]
    rect metal1 [expr {$rx - 0.15}] [expr {$cy - $half_h - 0.45}] [expr {$rx + 0.15}] [expr {$cy + $half_h + 0.45}]
    dict set band_pad $bit [list [expr {$rx - 0.15}] [expr {$cy - 0.5}] [expr {$rx + 0.15}] [expr {$cy + 0.5}]]
    set lowest [expr {min($lowest, $cy - $bh / 2.0)}]
}

# ----------------------------------------------------------------------------
# Band resistors beside the band capacitors, outside the columns
# ----------------------------------------------------------------------------
set rb_type [res_type $bias_w]
set widest_band [expr {[lindex [dict get $band_right 2] 2] - [lindex [dict get $band_right 2] 0]}]
set rb_inner [expr {$plate_inner + $widest_band + 1.0}]
set rb_pitch 2.6
set rb_bottom_pads {}
foreach bit {0 1 2} {
    set cy [dict get $band_y $bit]
    set rx [expr {$rb_inner + (0.5 + $bit) * $rb_pitch}]
    foreach sign {-1 1} suffix {P N} {
        set probe [device $rb_type XRB$bit$suffix 0 0 none l $band_res_l]
        set rw [expr {[lindex $probe 2] - [lindex $probe 0]}]
        set rh [expr {[lindex $probe 3] - [lindex $probe 1]}]
        # the upper pad sits at the capacitor's centre
        set y0 [expr {$cy + 1.91 - $rh}]
        select cell XRB$bit$suffix
        move to [grid_um [expr {$sign * $rx - $rw / 2.0}]] [grid_um $y0]
        set bbox [box values]
        lassign [res_pads $bbox $band_res_l] px ptop pbot
        set cap [dict get [expr {$sign < 0 ? $band_left : $band_right}] $bit]
        outer_tab $cap $ptop $px
        cut via1 [expr {$px - 0.15}] [expr {$ptop - 0.2}] [expr {$px + 0.15}] [expr {$ptop + 0.2}]
        cut via2 [expr {$px - 0.2}] [expr {$ptop - 0.2}] [expr {$px + 0.2}] [expr {$ptop + 0.2}]
        cut via1 [expr {$px - 0.15}] [expr {$pbot - 0.2}] [expr {$px + 0.15}] [expr {$pbot + 0.2}]
        lappend rb_bottom_pads [list $sign $px $pbot]
        set lowest [expr {min($lowest, [lindex $bbox 1])}]
    }
}
set rb_outer [expr {$rb_inner + 3 * $rb_pitch}]

# ----------------------------------------------------------------------------
# Tuning varactors below the band bank
# ----------------------------------------------------------------------------
# Rows of the upper group (wells on VTUNED) above those of the middle group
# (VTUNEM) and of the lower group (VTUNE). Each row holds P units left of the
# axis and N units mirrored on the right, and ends under the trunks. Every
# unit is one generated finger in its own well. Gates are strapped in metal 1
# above and below the units, wells in metal 2 across them and on to the axis,
# where the rows of a group meet. Note that Magic's full rules mark every
# varactor channel as a tap without contact (licon.16), a lone generated unit
# too, while the kit's KLayout deck passes them.
set band_floor [expr {$lowest - 1.0}]
set band_strap_bottom [expr {$band_floor - $strap_w}]
set var_half [expr {$var_w / 2.0}]
set gate_reach [expr {$var_half + 1.2}]
set row_pitch [expr {2 * $gate_reach + 0.6}]
set trunk_x0 $center_half
set trunk_x1 [expr {$center_half + $trunk_w}]
set row_end [expr {$trunk_x1 - 1.0}]

# One row of a group at height yc, both sides. Returns the outer ends of its
# guard rings. The generator's well leaves the gate contacts inside it by
# less than varac.5 asks, so the well is grown around each gate.
proc varactor_row {name units yc} {
    global var_w var_l var_half gate_reach var_pitch row_end trunk_x0
    set taps {}
    foreach sign {-1 1} suffix {P N} {
        set bbox [device sky130_fd_pr__cap_var_lvt XV$name$suffix 0 0 none \
            w $var_w l $var_l nf $units sub_surround_dev 0.6 viagl 100 viagr 100]
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
        set span [expr {($units - 1) / 2.0 * $var_pitch}]
        set cx [expr {$sign * ($row_end - $span)}]
        select cell XV$name$suffix
        move to [grid_um [expr {$cx - $width / 2.0}]] [grid_um [expr {$yc - $height / 2.0}]]

        # gate straps and their contacts up to the trunk
        set g0 [expr {$cx - $span - 0.36}]
        set g1 [expr {$cx + $span + 0.36}]
        rect metal1 $g0 [expr {$yc + $var_half + 0.16}] $g1 [expr {$yc + $gate_reach}]
        rect metal1 $g0 [expr {$yc - $gate_reach}] $g1 [expr {$yc - $var_half - 0.16}]
        set s0 [expr {$sign * ($trunk_x0 + 0.5)}]
        set s1 [expr {$sign * ($row_end + 0.26)}]
        foreach side {1 -1} {
            set y0 [expr {$yc + $side * ($var_half + 0.35)}]
            set y1 [expr {$yc + $side * ($var_half + 1.0)}]
            foreach contact {via1 via2 via3} {
                cut $contact [expr {min($s0, $s1)}] [expr {min($y0, $y1)}] [expr {max($s0, $s1)}] [expr {max($y0, $y1)}]
            }
        }

        # well strap out to the axis
        for {set k 0} {$k < $units} {incr k} {
            set ux [expr {$cx - $span + $k * $var_pitch}]
            rect via1 [expr {$ux - 0.3}] [expr {$yc - $var_half + 0.5}] [expr {$ux + 0.3}] [expr {$yc + $var_half - 0.5}]
        }
        rect metal2 [expr {$cx + $sign * ($span + 0.4)}] [expr {$yc - $var_half + 0.4}] 0 [expr {$yc + $var_half - 0.4}]

        # contact on the guard ring's outer bar
        set bar [expr {$cx + $sign * ($width / 2.0 - 0.15)}]
        set v0 [expr {$bar - $sign * 0.1}]
        set v1 [expr {$bar + $sign * 0.25}]
        cut via1 [expr {min($v0, $v1)}] [expr {$yc - 0.4}] [expr {max($v0, $v1)}] [expr {$yc + 0.4}]
        lappend taps [expr {$bar + $sign * 0.3}]
    }
    return $taps
}

# groups split into rows of nearly equal length, longest first
set ring_taps {}
set group_y {}
set y [expr {$band_strap_bottom - 0.5 - $gate_reach}]
foreach group {U M L} units [list $upper_units $middle_units $lower_units] {
    set rows [expr {($units + $row_units - 1) / $row_units}]
    set first_y $y
    for {set row 0} {$row < $rows} {incr row} {
        set count [expr {($units - $row + $rows - 1) / $rows}]
        foreach x [varactor_row $group[expr {$row + 1}] $count $y] {
            lappend ring_taps [list $x $y]
        }
        set last_y $y
        set y [expr {$y - $row_pitch}]
    }
    if {$rows > 1} {
        rect metal2 -0.5 $last_y 0.5 $first_y
    }
    dict set group_y $group [expr {($first_y + $last_y) / 2.0}]
}
set tune_bottom [expr {$last_y - $gate_reach}]
set lowest [expr {min($lowest, $tune_bottom)}]

# ----------------------------------------------------------------------------
# OUTP and OUTN trunks, buses and tabs
# ----------------------------------------------------------------------------
set tune_outer 0
foreach tap $ring_taps {
    set tune_outer [expr {max($tune_outer, abs([lindex $tap 0]))}]
}
set edge [expr {max($plate_inner + [lindex $cf2 2] - [lindex $cf2 0], \
    $plate_inner + [lindex $cp1 2] - [lindex $cp1 0], $rb_outer, $tune_outer) + 1.0}]
set top [expr {max([lindex $cp1 3], [lindex [dict get $prow above] 1], [lindex $rp1 3])}]
set bottom [expr {$lowest - 1.0}]
set trunk_top [expr {max([lindex $cp1 3], [lindex [dict get $prow above] 1])}]
set trunk_bottom $tune_bottom
rect metal4 [expr {-$trunk_x1}] $trunk_bottom [expr {-$trunk_x0}] $trunk_top
rect metal4 $trunk_x0 $trunk_bottom $trunk_x1 $trunk_top

# buses keep 1.34 um from unrelated MIM plates
set land0 [expr {$center_half + 0.2}]
set land1 [expr {$plate_inner - 1.75}]
foreach row [list $prow $nrow] {
    lassign [dict get $row above] y0 y1
    set a2 [lindex [dict get $row drains] 3 1]
    rect metal3 [expr {-$land1 - 0.1}] $y0 $a2 $y1
    cut via3 [expr {-$land1}] [expr {$y0 + 0.1}] [expr {-$land0}] [expr {$y1 - 0.1}]
    lassign [dict get $row below] y0 y1
    set b1 [lindex [dict get $row drains] 1 0]
    rect metal3 $b1 $y0 [expr {$land1 + 0.1}] $y1
    cut via3 $land0 [expr {$y0 + 0.1}] $land1 [expr {$y1 - 0.1}]
}

# ----------------------------------------------------------------------------
# VSS: straps outside both columns, under the band bank and along the bottom
# ----------------------------------------------------------------------------
set strap_x0 $edge
set strap_x1 [expr {$edge + $strap_w}]
set vss_top [expr {$yn + [dict get $nrow rail_c] + $rail_w / 2.0}]
set vss_bottom [expr {$bottom - $strap_w}]
rect metal2 [expr {-$strap_x1}] $vss_bottom [expr {-$strap_x0}] $vss_top
rect metal2 $strap_x0 $vss_bottom $strap_x1 [expr {[lindex $cf2 3]}]
rect metal2 [expr {-$strap_x1}] $band_strap_bottom $strap_x1 $band_floor
rect metal2 [expr {-$strap_x1}] $vss_bottom $strap_x1 $bottom

# NMOS guard rails to the left strap
rails $nrow [expr {-$strap_x0}] [expr {$n_right + 0.3}]

# fixed capacitors' bottom plates
foreach bbox [list $cf1 $cf2] sign {-1 1} {
    set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    set x [expr {$sign * ($strap_x0 + $strap_w / 2.0)}]
    outer_tab $bbox $cy $x
    cut via2 [expr {$x - 0.6}] [expr {$cy - 0.2}] [expr {$x + 0.6}] [expr {$cy + 0.2}]
}

# band resistors' lower pads
foreach pad $rb_bottom_pads {
    lassign $pad sign px py
    rect metal2 $px [expr {$py - 0.3}] [expr {$sign * ($strap_x0 + 0.5)}] [expr {$py + 0.3}]
}

# tail capacitors' bottom plates down to the strap under the band bank
foreach bbox [list $ct_left $ct_right] {
    set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    rect metal3 [expr {$cx - 1.0}] $band_strap_bottom [expr {$cx + 1.0}] [expr {[lindex $bbox 1] + 0.5}]
    cut via2 [expr {$cx - 0.8}] [expr {$band_strap_bottom + 0.3}] [expr {$cx + 0.8}] [expr {$band_floor - 0.3}]
}

# varactor guard rings out to the side straps
foreach tap $ring_taps {
    lassign $tap x y
    set sign [expr {$x < 0 ? -1 : 1}]
    rect metal2 $x [expr {$y - 0.5}] [expr {$sign * ($strap_x0 + 0.5)}] [expr {$y + 0.5}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc pin {name layer area index} {
    lassign $area x0 y0 x1 y1
    box values [grid_um $x0] [grid_um $y0] [grid_um $x1] [grid_um $y1]
    label $name c $layer
    port make $index
}

set mid_trunk [expr {($trunk_top + $trunk_bottom) / 2.0}]
pin OUTP metal4 [list [expr {-$trunk_x1 + 0.5}] $mid_trunk [expr {-$trunk_x0 - 0.5}] [expr {$mid_trunk + 1.0}]] 1
pin OUTN metal4 [list [expr {$trunk_x0 + 0.5}] $mid_trunk [expr {$trunk_x1 - 0.5}] [expr {$mid_trunk + 1.0}]] 2
pin TAIL metal4 $tail_pad 3
pin VBP metal1 $vbp_pad 4
pin VBN metal1 $vbn_pad 5
set y [dict get $group_y L]
pin VTUNE metal2 [list -0.5 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]] 6
set y [dict get $group_y M]
pin VTUNEM metal2 [list -0.5 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]] 7
set y [dict get $group_y U]
pin VTUNED metal2 [list -0.5 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}]] 8
pin B0 metal1 [dict get $band_pad 0] 9
pin B1 metal1 [dict get $band_pad 1] 10
pin B2 metal1 [dict get $band_pad 2] 11
set rail_top [expr {[dict get $prow rail_c] }]
pin VDD metal2 [list [expr {$vdd_x1 - 0.8}] [expr {$rail_top - 0.15}] $vdd_x1 [expr {$rail_top + 0.15}]] 12
pin VSS metal2 [list [expr {-$strap_x1}] [expr {$vss_bottom + 0.5}] [expr {-$strap_x0}] [expr {$vss_bottom + 1.5}]] 13

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
select top cell
puts "osc_core: [format %.1f [expr {2 * $strap_x1}]] x [format %.1f [expr {$top - $vss_bottom}]] um"
file mkdir [file dirname $gds_path]
cd [file dirname $gds_path]
save osc_core
gds write [file tail $gds_path]
quit -noprompt
