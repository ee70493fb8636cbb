# Sizes, as in the schematic of setpoint
set segment_w 5.73
set segment_l {7.95 8.23 8.52 8.82 9.12 9.43 9.75 10.09 10.43 10.79 11.15 11.53 11.91 12.31 12.72}
set bottom_l 91.30
set first_l 16.35
set top_l 111.07
set zero_l 9
set pair_w 8
set pair_l 4
set out_w 4
set out_l 1
set sink_w 2
set sink_l 2
set switch_w 1
set switch_l 0.15
set cap_side 32

# Floor plan
set segment_pitch 6.21
set track_pitch 0.8
set amp_x -22
set cap_x -55.0
set cap_y 6.4
set plate_edge [expr {$cap_x + $cap_side / 2.0 + 0.93}]
set ring_left -73.5
set ring_right 125.2
set ring_top 30.6
set ring_bottom -17.8

source layout/common.tcl

# Pad centre of a poly resistor's head, from the body's centre
proc head_offset {l} {
    return [expr {$l / 2.0 + 0.9975}]
}

load setpoint -silent

# Segment row, a dummy at each end
# The 0.25 dB segments stand side by side with their bottom heads on one line. Taps alternate between
# the top heads (odd) and the bottom heads (even), so every tap reaches its switch without crossing
# the row.
set row_l [concat [lindex $segment_l 0] $segment_l [lindex $segment_l end]]
set segment_x {}
for {set i 0} {$i < [llength $row_l]} {incr i} {
    set l [lindex $row_l $i]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
        w $segment_w l $l nx 1 guard 0]
    set x [expr {$i * $segment_pitch}]
    lappend segment_x $x
    place $cell $x [expr {$l / 2.0}]
}
set last [expr {[llength $row_l] - 1}]

proc top_of {i} {
    return [lindex $::row_l $i]
}

# Dummies shorted to the tap strips beside the row
set strip_top 16.2
set strip_bottom -3.4
foreach i [list 0 $last] side {-1 1} {
    set x [expr {[lindex $segment_x $i] + $side * 2.62}]
    vwire m1 $x [expr {$strip_bottom - 0.2}] [expr {$strip_top + 0.2}] 0.45
}

# Taps, with the drain of each switch over them
set switch_top 18.2
set switch_bottom -5.4
set spp_top 20.0
set spp_bottom -7.2
set select_top 21.2
set select_bottom -8.4
set tap_drain {}
for {set k 0} {$k <= 15} {incr k} {
    set xa [lindex $segment_x $k]
    set xb [lindex $segment_x [expr {$k + 1}]]
    if {$k == 0} {
        set xd [expr {$xb - 1.5}]
    } elseif {$k == 15} {
        set xd [expr {$xa + 1.5}]
    } else {
        set xd [expr {($xa + $xb) / 2.0}]
    }
    if {$k % 2} {
        set la [top_of $k]
        set lb [expr {$k < 15 ? [top_of [expr {$k + 1}]] : $la}]
        set yd [expr {max($la, $lb) + 1.0}]
        if {$k < 15} {
            rect m1 $xa [expr {max($la, $lb) + 0.3}] $xb [expr {min($la, $lb) + 1.7}]
        }
    } else {
        set yd -1.0
        if {$k > 0} {
            rect m1 $xa -1.7 $xb -0.3
        }
    }
    via1 $xd $yd
    lappend tap_drain [list $xd $yd]
}

# Switches, odd taps above the row and even taps below
# Each switch drains into its tap and sources onto its row's spp bus. Its gate rises on metal3 to
# its own select track.
set switch_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $switch_w l $switch_l nf 1 guard 0]
set pin_x [expr {$ring_right + 1.2}]
set spp_x 106.0
for {set k 0} {$k <= 15} {incr k} {
    lassign [lindex $tap_drain $k] xd yd
    set xs [expr {$xd + 1.0}]
    if {$k % 2} {
        set ys $switch_top
        set yb $spp_top
        set sign 1
        set yt [expr {$select_top + ($k - 1) / 2 * $track_pitch}]
    } else {
        set ys $switch_bottom
        set yb $spp_bottom
        set sign -1
        set yt [expr {$select_bottom - $k / 2 * $track_pitch}]
    }
    place $switch_cell $xs $ys

    rect m1 [expr {$xs - 1.1}] [expr {$ys - 0.15}] [expr {$xs - 0.2}] [expr {$ys + 0.15}]
    via1 [expr {$xs - 1.0}] $ys
    vwire m2 $xd $ys $yd 0.3

    rect m1 [expr {$xs + 0.2}] [expr {$ys - 0.15}] [expr {$xs + 1.1}] [expr {$ys + 0.15}]
    via1 [expr {$xs + 1.0}] $ys
    vwire m2 [expr {$xs + 1.0}] $ys $yb 0.3

    # The unused gate pad is too small alone for the metal1 area rule.
    set yu [expr {$ys - $sign * 0.82}]
    rect m1 [expr {$xs - 0.145}] [expr {$yu - 0.16}] [expr {$xs + 0.145}] [expr {$yu + 0.16}]

    set yg [expr {$ys + $sign * 0.8}]
    stack $xs $yg
    vwire m3 $xs $yg $yt
    via2 $xs $yt
    hwire m2 [expr {$xs - 0.2}] $pin_x $yt
    tag sel$k m2 [expr {$pin_x - 0.6}] [expr {$yt - 0.2}] $pin_x [expr {$yt + 0.2}] 1
}

# spp buses, joined beyond the row
set spp_left [expr {[lindex $tap_drain 0 0] + 1.8}]
hwire m2 $spp_left [expr {$spp_x + 0.2}] $spp_top
hwire m2 $spp_left [expr {$spp_x + 0.2}] $spp_bottom
via2 $spp_x $spp_top
via2 $spp_x $spp_bottom
vwire m3 $spp_x $spp_bottom $spp_top
tag spp m3 [expr {$spp_x - 0.2}] $spp_bottom [expr {$spp_x + 0.2}] $spp_top 1

# Top resistor from t15 to vref, and the first and bottom ones from t0 to spn to vss
# These lie along the row, above and below the select tracks.
set vref_x [expr {$amp_x + 12.5}]
set long_y 28.4
set top_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $top_l nx 1 guard 0]
set top_x [expr {$vref_x + [head_offset $top_l]}]
place $top_cell $top_x $long_y 90
set t15_x [expr {$top_x + [head_offset $top_l]}]
lassign [lindex $tap_drain 15] xd yd
set jog_y 15.3
hwire m2 [expr {$xd - 0.15}] [expr {$t15_x + 0.2}] $jog_y
via2 $t15_x $jog_y
vwire m3 $t15_x $jog_y $long_y
stack $t15_x $long_y

set low_y -15.6
set t0_x [expr {[lindex $segment_x 1] + 1.5}]
stack $t0_x -1.0
vwire m3 $t0_x -1.0 $low_y
stack $t0_x $low_y
set first_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $first_l nx 1 guard 0]
set first_x [expr {$t0_x + [head_offset $first_l]}]
place $first_cell $first_x $low_y 90
set spn_x [expr {$first_x + [head_offset $first_l]}]
set bottom_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $bottom_l nx 1 guard 0]
set bottom_x [expr {$spn_x + 2.5 + [head_offset $bottom_l]}]
place $bottom_cell $bottom_x $low_y 90
hwire m1 $spn_x [expr {$spn_x + 2.5}] $low_y 0.25
set spn_pin_x [expr {$spn_x + 1.25}]
via1 $spn_pin_x $low_y
vwire m2 $spn_pin_x $low_y [expr {$ring_bottom - 1.2}]
tag spn m2 [expr {$spn_pin_x - 0.2}] [expr {$ring_bottom - 1.2}] [expr {$spn_pin_x + 0.2}] [expr {$ring_bottom - 0.6}] 1
set vss_end [expr {$bottom_x + [head_offset $bottom_l]}]
hwire m1 [expr {$vss_end - 0.5}] $ring_right $low_y 0.3

# Buffer op-amp left of the row
# The input pair shares one diffusion, XB1 on the left fingers and XB2 on the right, and the load
# mirror above it does the same.
set pair_y 3.0
set load_y 23.0
set out_y 14.0
set sink_y -6.5
set p [expr {$pair_l + 0.29}]
set bus_h [expr {($pair_w - 1.2) / 3.0}]
set o1_x [expr {$amp_x - 11}]
set d2_x [expr {$amp_x + 11}]

set pair_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $pair_w l $pair_l nf 4 guard 0]
place $pair_cell $amp_x $pair_y
set load_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $pair_w l $pair_l nf 4 guard 0]
place $load_cell $amp_x $load_y
set column {}
for {set j 0} {$j <= 4} {incr j} {
    lappend column [expr {$amp_x + ($j - 2) * $p}]
}
set finger {}
for {set i 0} {$i < 4} {incr i} {
    lappend finger [expr {$amp_x + ($i - 1.5) * $p}]
}

# Input pair: o1 above, btail across the middle, d2 below
set upper [expr {$pair_y + $pair_w / 2.0 - 0.1 - $bus_h / 2.0}]
set lower [expr {$pair_y - $pair_w / 2.0 + 0.1 + $bus_h / 2.0}]
rect m2 [expr {$o1_x - 0.2}] [expr {$upper - $bus_h / 2}] [expr {[lindex $column 1] + 0.2}] [expr {$upper + $bus_h / 2}]
via1 [lindex $column 1] $upper [expr {$bus_h - 0.2}]
via2 $o1_x $upper
rect m2 [expr {[lindex $column 0] - 0.2}] [expr {$pair_y - $bus_h / 2}] [expr {[lindex $column 4] + 0.2}] [expr {$pair_y + $bus_h / 2}]
foreach j {0 2 4} {
    via1 [lindex $column $j] $pair_y [expr {$bus_h - 0.2}]
}
rect m2 [expr {[lindex $column 3] - 0.2}] [expr {$lower - $bus_h / 2}] [expr {$d2_x + 0.2}] [expr {$lower + $bus_h / 2}]
via1 [lindex $column 3] $lower [expr {$bus_h - 0.2}]
via2 $d2_x $lower

# Pair gates: vbg on the left fingers from above, vref on the right ones from below
set gate_up [expr {$pair_y + $pair_w / 2.0 + 0.275}]
set gate_down [expr {$pair_y - $pair_w / 2.0 - 0.275}]
set vbg_y [expr {$gate_up + 0.195}]
set vref_y [expr {$gate_down - 0.195}]
foreach i {0 1} {
    via1 [lindex $finger $i] $gate_up
}
foreach i {2 3} {
    via1 [lindex $finger $i] $gate_down
}
rect m2 [expr {$amp_x - 8.5}] [expr {$vbg_y - 0.4}] [expr {$amp_x - 0.2}] [expr {$vbg_y + 0.4}]
tag vbg m2 [expr {$amp_x - 8.5}] [expr {$vbg_y - 0.4}] [expr {$amp_x - 0.2}] [expr {$vbg_y + 0.4}] 1
rect m2 [expr {$plate_edge + 0.27}] [expr {$vref_y - 0.4}] [expr {$vref_x + 0.2}] [expr {$vref_y + 0.4}]
via2 $vref_x $vref_y

# Load mirror: d2 above, vdd across the middle, o1 below, every gate on d2
set upper [expr {$load_y + $pair_w / 2.0 - 0.1 - $bus_h / 2.0}]
set lower [expr {$load_y - $pair_w / 2.0 + 0.1 + $bus_h / 2.0}]
rect m2 [expr {[lindex $column 1] - 0.2}] [expr {$upper - $bus_h / 2}] [expr {$d2_x + 0.2}] [expr {$upper + $bus_h / 2}]
via1 [lindex $column 1] $upper [expr {$bus_h - 0.2}]
via2 $d2_x $upper
rect m2 [expr {$amp_x - 9.2}] [expr {$load_y - $bus_h / 2}] [expr {[lindex $column 4] + 0.2}] [expr {$load_y + $bus_h / 2}]
foreach j {0 2 4} {
    via1 [lindex $column $j] $load_y [expr {$bus_h - 0.2}]
}
via2 $amp_x $load_y
rect m2 [expr {$o1_x - 0.2}] [expr {$lower - $bus_h / 2}] [expr {[lindex $column 3] + 0.2}] [expr {$lower + $bus_h / 2}]
via1 [lindex $column 3] $lower [expr {$bus_h - 0.2}]
via2 $o1_x $lower
set load_gate [expr {$load_y + $pair_w / 2.0 + 0.32}]
foreach x $finger {
    via1 $x $load_gate
}
set rail [expr {$load_gate + 0.19}]
rect m2 [expr {$amp_x - 8.5}] [expr {$rail - 0.4}] [expr {$d2_x + 0.2}] [expr {$rail + 0.4}]
via2 $d2_x $rail
vwire m3 $d2_x [expr {$pair_y - $pair_w / 2.0 + 0.1 + $bus_h / 2.0}] $rail

# Output stage: vdd above, vref below, gates on o1
set out_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $out_w l $out_l nf 4 guard 0]
place $out_cell $amp_x $out_y
set q [expr {$out_l + 0.29}]
set out_bus [expr {($out_w - 1.2) / 3.0}]
set upper [expr {$out_y + $out_w / 2.0 - 0.1 - $out_bus / 2.0}]
set lower [expr {$out_y - $out_w / 2.0 + 0.1 + $out_bus / 2.0}]
rect m2 [expr {$amp_x - 2 * $q - 0.2}] [expr {$upper - $out_bus / 2}] [expr {$amp_x + 2 * $q + 0.2}] [expr {$upper + $out_bus / 2}]
foreach j {-2 0 2} {
    via1 [expr {$amp_x + $j * $q}] $upper [expr {$out_bus - 0.2}]
}
via2 $amp_x $upper
vwire m3 $amp_x $upper $load_y
rect m2 [expr {$amp_x - $q - 0.2}] [expr {$lower - $out_bus / 2}] [expr {$vref_x + 0.2}] [expr {$lower + $out_bus / 2}]
foreach j {-1 1} {
    via1 [expr {$amp_x + $j * $q}] $lower [expr {$out_bus - 0.2}]
}
via2 $vref_x $lower
set out_gate [expr {$out_y - $out_w / 2.0 - 0.32}]
for {set i 0} {$i < 4} {incr i} {
    via1 [expr {$amp_x + ($i - 1.5) * $q}] $out_gate
}
set rail [expr {$out_gate - 0.19}]
rect m2 [expr {$o1_x - 0.2}] [expr {$rail - 0.4}] [expr {$amp_x + 2 * $q + 0.2}] [expr {$rail + 0.4}]
via2 $o1_x $rail
vwire m3 $o1_x [expr {$pair_y + $pair_w / 2.0 - 0.1 - $bus_h / 2.0}] [expr {$load_y - $pair_w / 2.0 + 0.1 + $bus_h / 2.0}]

# Well and its tap, tied to vdd
rect nwell [expr {$amp_x - 9.6}] [expr {$out_y - 3.2}] [expr {$amp_x + 9.6}] [expr {$load_y + 6.2}]
set ntap_y 28.6
tap_strip [expr {$amp_x - 9.3}] [expr {$ntap_y - 0.2}] [expr {$amp_x + 9.3}] [expr {$ntap_y + 0.2}] 0.12 nsd nsc

# Strips beside the output stage keep its diffusion within the latch-up distance of a well tap.
foreach side {-1 1} {
    set x [expr {$amp_x + $side * 4.0}]
    tap_strip [expr {$x - 0.2}] [expr {$out_y - 2.6}] [expr {$x + 0.2}] [expr {$out_y + 2.6}] 0.12 nsd nsc
    hwire m2 [expr {$amp_x + $side * 2 * $q}] [expr {$x + $side * 0.2}] $upper $out_bus
    via1 $x $upper [expr {$out_bus - 0.2}]
}
vwire m2 [expr {$amp_x - 9.0}] $load_y $ntap_y 0.3
via1 [expr {$amp_x - 9.0}] $ntap_y
tag vdd m1 [expr {$amp_x - 9.2}] [expr {$ntap_y - 0.2}] [expr {$amp_x + 9.2}] [expr {$ntap_y + 0.2}] 1

# Tail and bias sinks: btail left, vss in the middle, vref right, gates on nb
set sink_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $sink_w l $sink_l nf 2 guard 0]
place $sink_cell $amp_x $sink_y
set r [expr {$sink_l + 0.29}]
set tail_x [expr {$amp_x - $r}]
stack $tail_x [expr {$sink_y + 0.5}]
via2 $tail_x $pair_y
vwire m3 $tail_x [expr {$sink_y + 0.5}] $pair_y
via1 [expr {$amp_x + $r}] [expr {$sink_y - 0.5}]
hwire m2 [expr {$amp_x + $r - 0.2}] [expr {$vref_x + 0.2}] [expr {$sink_y - 0.5}]
via2 $vref_x [expr {$sink_y - 0.5}]
vwire m3 $vref_x [expr {$sink_y - 0.5}] $long_y
stack $vref_x $long_y
set sink_tap [expr {$sink_y - 3.0}]
stack $amp_x $sink_y
vwire m3 $amp_x $sink_y $sink_tap
stack $amp_x $sink_tap
set sink_gate [expr {$sink_y - $sink_w / 2.0 - 0.275}]
foreach i {-1 1} {
    via1 [expr {$amp_x + $i * $r / 2.0}] $sink_gate
}
set rail [expr {$sink_gate - 0.195}]
rect m2 [expr {$amp_x - 8.5}] [expr {$rail - 0.4}] [expr {$amp_x + $r}] [expr {$rail + 0.4}]
tag nb m2 [expr {$amp_x - 8.5}] [expr {$rail - 0.4}] [expr {$amp_x + $r}] [expr {$rail + 0.4}] 1

# Zero resistor and compensation capacitor
# The capacitor's top plate is bz; its bottom plate takes vref on metal3 at its right edge. It is
# turned half round so that the bottom plate's metal4 strap lies on the far side from the bz wire.
set zero_x [expr {$amp_x - 13.5}]
set zero_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $zero_l nx 1 guard 0]
place $zero_cell $zero_x $pair_y
set zero_top [expr {$pair_y + [head_offset $zero_l]}]
set zero_bottom [expr {$pair_y - [head_offset $zero_l]}]
stack $zero_x $zero_top
hwire m3 [expr {$zero_x - 0.2}] [expr {$o1_x + 0.2}] $zero_top
stack $zero_x $zero_bottom
rect m3 [expr {$zero_x - 0.35}] [expr {$zero_bottom - 0.35}] [expr {$zero_x + 0.35}] [expr {$zero_bottom + 0.35}]
via3 $zero_x $zero_bottom
hwire m4 [expr {$plate_edge - 0.93}] [expr {$zero_x + 0.3}] $zero_bottom 0.6

set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_side l $cap_side]
place $cap_cell $cap_x $cap_y 180
via2 [expr {$plate_edge + 0.47}] $vref_y
rect m3 [expr {$plate_edge - 0.23}] [expr {$vref_y - 0.3}] [expr {$plate_edge + 0.62}] [expr {$vref_y + 0.3}]

# Substrate ring and strips, tied to vss
tap_strip [expr {$ring_left - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_right + 0.2}] [expr {$ring_top + 0.2}]
tap_strip [expr {$ring_left - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$ring_right + 0.2}] [expr {$ring_bottom + 0.2}]
foreach x [list $ring_left $ring_right] {
    tap_strip [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.2}] 0.6
}
tap_strip -5.0 [expr {$strip_top - 0.2}] $ring_right [expr {$strip_top + 0.2}] 0.6
tap_strip [expr {$amp_x - 9.0}] [expr {$strip_bottom - 0.2}] $ring_right [expr {$strip_bottom + 0.2}] 0.6
tap_strip [expr {$amp_x - 9.0}] 8.4 [expr {$amp_x + 9.6}] 8.8 0.6
tap_strip [expr {$amp_x + 9.2}] [expr {$strip_bottom - 0.2}] [expr {$amp_x + 9.6}] 8.8 0.6
tap_strip $ring_left [expr {$sink_tap - 0.2}] [expr {$amp_x + 6.0}] [expr {$sink_tap + 0.2}] 0.6
tag vss m1 $ring_left [expr {$ring_top - 0.2}] $ring_right [expr {$ring_top + 0.2}] 1

select top cell
gds write $out_dir/setpoint.gds
quit -noprompt
