# Sizes, as in the schematic of vga_core
set res_w 0.69
set res_l 2
set tap0_w 96
set tap0_l 0.94
set tap0_nf 16
set tap_w 52
set tap_l 0.52
set tap_nf 8

# Floor plan
set tap0_rows 4
set tap_rows 2
set track_pitch 0.8
set column_pitch 0.9

source layout/common.tcl

load vga_core -silent

# Ladder of unit resistors in one row, a dummy at each end
# Each entry is a unit with its top and bottom net. The negative line is the mirror image.
set half_ladder {
    {tp1 inp} {tp1 tp2} {tp3 tp2} {tp3 tp4} {tp5 tp4}
    {tp1 sh1} {sh2 tp2} {tp3 sh3} {sh4 tp4} {tp5 vcm} {tp5 vcm}
}
set units [expr {2 * [llength $half_ladder] + 2}]
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $res_w l $res_l nx $units guard 0]
place $res_cell 0 0
set res_pitch [expr {$res_w + 0.48}]
set res_top [expr {$res_l / 2.0 + 2.05}]
set res_pad [expr {$res_l / 2.0 + 0.1}]

proc mirror {net} {
    return [string map {tp tn inp inn} $net]
}

set terminals [dict create]
for {set i 0} {$i < [llength $half_ladder]} {incr i} {
    lassign [lindex $half_ladder $i] top bottom
    set x [expr {($i + 1 - ($units - 1) / 2.0) * $res_pitch}]
    dict lappend terminals $top [list top $x]
    dict lappend terminals $bottom [list bottom $x]
    dict lappend terminals [mirror $top] [list top [expr {-$x}]]
    dict lappend terminals [mirror $bottom] [list bottom [expr {-$x}]]
}

# Drain and gate columns on metal3
# The taps on the top tracks drop outside the ladder, clear of the resistor bodies.
set strip_x [expr {($tap0_nf / $tap0_rows + 1) * ($tap0_l + 0.29) + 0.8}]
set sp_x [expr {-$strip_x - 0.3}]
set outer_x [expr {-($units / 2.0) * $res_pitch - 1.5}]
set column_x [dict create \
    inp [expr {$sp_x - $column_pitch}] \
    tp2 [expr {$sp_x - 2 * $column_pitch}] \
    tp4 [expr {$sp_x - 3 * $column_pitch}] \
    tp1 $outer_x \
    tp3 [expr {$outer_x - $column_pitch}] \
    tp5 [expr {$outer_x - 2 * $column_pitch}]]
if {[dict get $column_x tp4] - $column_pitch < $outer_x} {
    error "the inner columns reach the outer ones"
}
foreach net [dict keys $column_x] {
    dict set column_x [mirror $net] [expr {-[dict get $column_x $net]}]
}
set ring_x [expr {-$outer_x + 2 * $column_pitch + 1.5}]

# Dummies shorted to the substrate ring
foreach side {-1 1} {
    set x [expr {$side * ($units - 1) / 2.0 * $res_pitch}]
    set xo [expr {$x + $side * 0.9}]
    rect m1 [expr {min($x, $xo) - 0.15}] [expr {$res_pad}] [expr {max($x, $xo) + 0.15}] [expr {$res_pad + 1.5}]
    rect m1 [expr {min($x, $xo) - 0.15}] [expr {-$res_pad - 1.5}] [expr {max($x, $xo) + 0.15}] [expr {-$res_pad}]
    rect m1 [expr {$xo - 0.15}] [expr {-$res_pad - 1.5}] [expr {$xo + 0.15}] [expr {$res_pad + 1.5}]
    rect m1 [expr {min($xo, $side * $ring_x)}] -0.2 [expr {max($xo, $side * $ring_x)}] 0.2
}

# Channel tracks above and below the row, mirrored nets sharing a track
set top_tracks {{tp5 tn5} {tp3 sh4 tn3} {tp1 sh2 tn1}}
set bottom_tracks {{inp vcm inn} {tp2 tn2} {tp4 tn4} {sh1} {sh3}}

set track_y [dict create]
foreach side {top bottom} tracks [list $top_tracks $bottom_tracks] sign {1 -1} {
    for {set t 0} {$t < [llength $tracks]} {incr t} {
        set y [expr {$sign * ($res_top + 0.7 + $t * $track_pitch)}]
        foreach net [lindex $tracks $t] {
            dict set track_y $net $y
            set xs {}
            foreach terminal [dict get $terminals $net] {
                lassign $terminal where x
                if {$where ne $side} {
                    error "$net has a terminal on the $where side"
                }
                lappend xs $x
                set pad_y [expr {$sign * $res_pad}]
                rect m1 [expr {$x - 0.15}] [expr {min($pad_y, $y)}] [expr {$x + 0.15}] [expr {max($pad_y, $y)}]
                via1 $x $y
            }
            if {[dict exists $column_x $net]} {
                set cx [dict get $column_x $net]
                lappend xs $cx
                via2 $cx $y
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            if {[regexp {^(inp|inn|vcm)$} $net]} {
                tag $net m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] 1
            } else {
                tag $net m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
            }
        }
    }
}
set ladder_top [expr {$res_top + 0.7 + ([llength $top_tracks] - 1) * $track_pitch + 0.2}]
set ladder_bottom [expr {-$res_top - 0.7 - ([llength $bottom_tracks] - 1) * $track_pitch - 0.2}]

# Tap pairs, one band each, rows alternating ABBA and BAAB
# A fingers take the positive tap from the rail above their row, B fingers the negative one from the
# rail below, so that both taps see the same rail length. Every pair of fingers shares its drain.
proc row_pattern {n row} {
    set groups {}
    for {set g 0} {$g < $n / 2} {incr g} {
        lappend groups [lindex {A B B A} [expr {$g % 4}]]
    }
    if {$row % 2} {
        set groups [string map {A B B A} $groups]
    }
    return $groups
}

set tap_gates {{inp inn} {tp1 tn1} {tp2 tn2} {tp3 tn3} {tp4 tn4} {tp5 tn5}}
set band_top [expr {$ladder_bottom - 1.9}]
set tap_rows_y [list [expr {$ladder_bottom - 1.0}]]
set sp_rows {}
set sn_rows {}
for {set k 0} {$k <= 5} {incr k} {
    lassign [lindex $tap_gates $k] gate_p gate_n
    if {$k == 0} {
        set w $tap0_w; set l $tap0_l; set nf $tap0_nf; set rows $tap0_rows
    } else {
        set w $tap_w; set l $tap_l; set nf $tap_nf; set rows $tap_rows
    }
    set h [expr {double($w) / $nf}]
    set per_row [expr {2 * $nf / $rows}]
    if {$per_row % 4} {
        error "tap $k: $per_row fingers a row do not split into ABBA groups"
    }
    set fingers [expr {$per_row + 2}]
    set p [expr {$l + 0.29}]
    set half [expr {$fingers * $p / 2.0 + 0.3}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $h l $l nf $fingers guard 0]
    set row_pitch [expr {$h + 2.2}]
    set bus_h [expr {($h - 1.2) / 3.0}]
    set xa [dict get $column_x $gate_p]
    set xb [dict get $column_x $gate_n]

    set row_ys {}
    set ik_ys {}
    set rail_a_ys {}
    set rail_b_ys {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$band_top - 1.0 - $h / 2.0 - $r * $row_pitch}]
        lappend row_ys $yc
        place $cell 0 $yc
        set groups [row_pattern $per_row $r]

        # Gates to the rails above and below the row
        for {set i 1} {$i <= $per_row} {incr i} {
            set letter [lindex $groups [expr {($i - 1) / 2}]]
            set xf [expr {($i - ($fingers - 1) / 2.0) * $p}]
            if {$letter eq "A"} {
                via1 $xf [expr {$yc + $h / 2.0 + 0.29}]
            } else {
                via1 $xf [expr {$yc - $h / 2.0 - 0.29}]
            }
        }

        # Dummy fingers shorted to the tail node
        foreach i [list 0 [expr {$fingers - 1}]] side {-1 1} {
            set xf [expr {($i - ($fingers - 1) / 2.0) * $p}]
            set xs [expr {$xf + $side * $p / 2.0}]
            set ytop [expr {$yc + $h / 2.0}]
            rect m1 [expr {min($xs, $xf) - 0.115}] [expr {$ytop + 0.16}] [expr {max($xs, $xf) + 0.115}] [expr {$ytop + 0.39}]
            rect m1 [expr {$xs - 0.115}] [expr {$ytop - 0.1}] [expr {$xs + 0.115}] [expr {$ytop + 0.39}]
        }

        # Drain and source buses on metal2
        set sp_y [expr {$yc + $h / 2.0 - 0.1 - $bus_h / 2.0}]
        set ik_y $yc
        set sn_y [expr {$yc - $h / 2.0 + 0.1 + $bus_h / 2.0}]
        rect m2 [expr {$sp_x - 0.2}] [expr {$sp_y - $bus_h / 2.0}] $half [expr {$sp_y + $bus_h / 2.0}]
        rect m2 [expr {-$half}] [expr {$ik_y - $bus_h / 2.0}] $half [expr {$ik_y + $bus_h / 2.0}]
        rect m2 [expr {-$half}] [expr {$sn_y - $bus_h / 2.0}] [expr {-$sp_x + 0.2}] [expr {$sn_y + $bus_h / 2.0}]
        for {set j 0} {$j <= $fingers} {incr j} {
            set xs [expr {($j - $fingers / 2.0) * $p}]
            if {$j >= 2 && $j <= $per_row && $j % 2 == 0} {
                set letter [lindex $groups [expr {($j - 2) / 2}]]
                set y [expr {$letter eq "A" ? $sp_y : $sn_y}]
            } else {
                set y $ik_y
            }
            via1 $xs $y [expr {$bus_h - 0.2}]
        }
        via2 $sp_x $sp_y [expr {$bus_h - 0.2}]
        via2 [expr {-$sp_x}] $sn_y [expr {$bus_h - 0.2}]
        via2 0 $ik_y [expr {$bus_h - 0.2}]
        lappend ik_ys $ik_y
        lappend sp_rows $sp_y
        lappend sn_rows $sn_y
    }

    # Gate rails, A above each row to the left column, B below each row to the right one
    foreach yc $row_ys {
        set ya [expr {$yc + $h / 2.0 + 0.51}]
        set yb [expr {$yc - $h / 2.0 - 0.51}]
        rect m2 [expr {$xa - 0.2}] [expr {$ya - 0.4}] $half [expr {$ya + 0.4}]
        rect m2 [expr {-$half}] [expr {$yb - 0.4}] [expr {$xb + 0.2}] [expr {$yb + 0.4}]
        via2 $xa $ya
        via2 $xb $yb
        lappend rail_a_ys $ya
        lappend rail_b_ys $yb
    }

    # Gate columns down from the ladder tracks, tail strap up the middle
    set ya [dict get $track_y $gate_p]
    set yb [dict get $track_y $gate_n]
    rect m3 [expr {$xa - 0.2}] [expr {[tcl::mathfunc::min {*}$rail_a_ys] - 0.2}] [expr {$xa + 0.2}] [expr {$ya + 0.2}]
    rect m3 [expr {$xb - 0.2}] [expr {[tcl::mathfunc::min {*}$rail_b_ys] - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    set y1 [expr {[tcl::mathfunc::min {*}$ik_ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ik_ys] + 0.3}]
    rect m3 -0.25 $y1 0.25 $y2
    tag i$k m3 -0.25 $y1 0.25 $y2 1

    set band_bottom [expr {$band_top - 1.0 - $h - ($rows - 1) * $row_pitch - 1.0}]
    lappend tap_rows_y [expr {$band_bottom - 0.6}]
    set band_top [expr {$band_bottom - 1.2}]
}

# Drain columns
set y1 [expr {[tcl::mathfunc::min {*}$sp_rows] - 0.3}]
set y2 [expr {[tcl::mathfunc::max {*}$sp_rows] + 0.3}]
rect m3 [expr {$sp_x - 0.2}] $y1 [expr {$sp_x + 0.2}] $y2
tag sp m3 [expr {$sp_x - 0.2}] $y1 [expr {$sp_x + 0.2}] $y2 1
set y1 [expr {[tcl::mathfunc::min {*}$sn_rows] - 0.3}]
set y2 [expr {[tcl::mathfunc::max {*}$sn_rows] + 0.3}]
rect m3 [expr {-$sp_x - 0.2}] $y1 [expr {-$sp_x + 0.2}] $y2
tag sn m3 [expr {-$sp_x - 0.2}] $y1 [expr {-$sp_x + 0.2}] $y2 1

# Substrate ring, rows between the bands, and strips beside the bands
# The strips keep every n-diffusion within the latch-up distance of a tap.
set ring_top [expr {$ladder_top + 1.0}]
set ring_bottom [lindex $tap_rows_y end]
tap_strip [expr {-$ring_x - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_top + 0.2}]
tap_strip [expr {-$ring_x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_bottom + 0.2}]
foreach x [list [expr {-$ring_x}] $ring_x] {
    tap_strip [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.2}] 0.6
}
foreach y [lrange $tap_rows_y 0 end-1] {
    tap_strip [expr {-$ring_x}] [expr {$y - 0.2}] $ring_x [expr {$y + 0.2}] 0.6
}
foreach y1 [lrange $tap_rows_y 0 end-1] y2 [lrange $tap_rows_y 1 end] {
    foreach x [list [expr {-$strip_x}] $strip_x] {
        tap_strip [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $y1 0.6
    }
}
tag vss m1 [expr {-$ring_x - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_x + 0.2}] [expr {$ring_top + 0.2}] 1

select top cell
gds write $out_dir/vga_core.gds
quit -noprompt
