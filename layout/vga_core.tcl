# Sizes, as in the schematic of vga_core
set res_w 5.73
set res_l 24.6
set tap0_w 96
set tap0_l 0.94
set tap0_nf 16
set tap_w 52
set tap_l 0.52
set tap_nf 8
set neutralised_taps {0 1 2}

# Floor plan
set tap0_rows 4
set tap_rows 2
set track_pitch 0.8
set column_pitch 0.9

source layout/common.tcl

load vga_core -silent

# Ladder of unit resistors in one column left of the tap pairs, lying on their side
# Each entry is a unit with its far and near net, from the top end to the middle. The negative line
# below the middle is the mirror image. A unit with both ends on vss is a dummy.
set half_ladder {
    {vss vss}
    {tp1 inp} {tp1 tp2} {tp3 tp2} {tp3 tp4} {tp5 tp4}
    {tp1 sh1} {sh2 tp2} {tp3 sh3} {sh4 tp4} {tp5 vcm} {tp5 vcm}
}
set units [expr {2 * [llength $half_ladder]}]
set res_pitch [expr {$res_w + 0.48}]
set res_pad [expr {$res_l / 2.0 + 0.1}]
set res_end [expr {$res_l / 2.0 + 2.05}]
set head_x [expr {$res_l / 2.0 + 1.0}]
set ladder_edge [expr {$units / 2.0 * $res_pitch - 0.24}]

proc mirror {net} {
    return [string map {tp tn inp inn} $net]
}

# Row geometry of each tap: finger pitch, fingers of the row, and the neutraliser islands beside it
# Each row of a neutralised tap has an island of its fingers at each end, clear of the row's diffusion.
set island_gap 1.0
proc row_geometry {k} {
    global tap0_w tap0_l tap0_nf tap0_rows tap_w tap_l tap_nf tap_rows neutralised_taps island_gap
    if {$k == 0} {
        set l $tap0_l; set nf $tap0_nf; set rows $tap0_rows
    } else {
        set l $tap_l; set nf $tap_nf; set rows $tap_rows
    }
    set p [expr {$l + 0.29}]
    set fingers [expr {2 * $nf / $rows + 2}]
    set half [expr {$fingers * $p / 2.0 + 0.3}]
    if {[lsearch $neutralised_taps $k] >= 0} {
        set island_nf [expr {$nf / (2 * $rows)}]
        set island_x [expr {$fingers * $p / 2.0 + $island_gap + $island_nf * $p / 2.0}]
        set reach [expr {$island_x + $island_nf * $p / 2.0 + 0.3}]
    } else {
        set island_nf 0
        set island_x 0
        set reach $half
    }
    return [list $p $fingers $half $island_nf $island_x $reach]
}

# Gate columns on metal3 between the ladder and the tap pairs
set strip_x 0
foreach k {0 1 2 3 4 5} {
    set strip_x [expr {max($strip_x, [lindex [row_geometry $k] 5] + 0.5)}]
}
set sp_x [expr {-$strip_x - 0.3}]
set gate_nets {inp inn tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5}
set column_x [dict create]
set x [expr {$sp_x - [llength $gate_nets] * $column_pitch}]
foreach net $gate_nets {
    dict set column_x $net $x
    set x [expr {$x + $column_pitch}]
}
set near_vss_x [expr {[dict get $column_x inp] - $column_pitch}]
set res_x [expr {$near_vss_x - 3 * $track_pitch - 0.7 - $res_end}]

set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w $res_w l $res_l nx $units guard 0]
place $res_cell $res_x 0 90

# Tracks on metal2 beside the ladder, mirrored nets sharing a track
# The taps on the far tracks turn round the ends of the column, clear of the resistor bodies.
set far_tracks {{tp5 tn5} {tp3 sh4 tn3} {tp1 sh2 tn1}}
set near_tracks {{vcm} {sh3} {sh1}}
set track_x [dict create]
for {set t 0} {$t < 3} {incr t} {
    foreach net [lindex $far_tracks $t] {
        dict set track_x $net [expr {$res_x - $res_end - 0.7 - $t * $track_pitch}]
    }
    foreach net [lindex $near_tracks $t] {
        dict set track_x $net [expr {$res_x + $res_end + 0.7 + $t * $track_pitch}]
    }
}
set ring_left [expr {$res_x - $res_end - 0.7 - 2 * $track_pitch - 1.5}]
set ring_right [expr {-$sp_x + 1.5}]
set ring_top [expr {$ladder_edge + 0.7 + 2 * $track_pitch + 1.0}]
set ring_bottom [expr {-$ring_top}]

set track_ys [dict create]
set column_y [dict create]
for {set j 0} {$j < $units} {incr j} {
    set y [expr {(($units - 1) / 2.0 - $j) * $res_pitch}]
    if {$j < $units / 2} {
        lassign [lindex $half_ladder $j] far near
    } else {
        lassign [lindex $half_ladder [expr {$units - 1 - $j}]] far near
        set far [mirror $far]
        set near [mirror $near]
    }

    # Far end to its track, or to the ring
    set x1 [expr {$res_x - $res_pad}]
    if {$far eq "vss"} {
        hwire m1 $x1 $ring_left $y 0.3
    } else {
        set xt [dict get $track_x $far]
        hwire m1 $x1 [expr {$xt - 0.15}] $y 0.3
        via1 $xt $y
        dict lappend track_ys $far $y
    }

    # Near end to its track or the tap strip, or up to metal4 and across to its gate column
    # The metal3 of the via stack alone is below the area rule, so it gets a pad.
    set x1 [expr {$res_x + $res_pad}]
    if {$near eq "vss"} {
        hwire m1 $x1 $near_vss_x $y 0.3
    } elseif {[dict exists $column_x $near]} {
        set xh [expr {$res_x + $head_x}]
        set xc [dict get $column_x $near]
        stack $xh $y
        via3 $xh $y
        vwire m3 $xh [expr {$y - 0.4}] [expr {$y + 0.4}]
        hwire m4 [expr {$xh - 0.2}] [expr {$xc + 0.2}] $y
        via3 $xc $y
        dict lappend column_y $near $y
    } else {
        set xt [dict get $track_x $near]
        hwire m1 $x1 [expr {$xt + 0.15}] $y 0.3
        via1 $xt $y
        dict lappend track_ys $near $y
    }
}

# Far taps round the ends, each a level further out than the track inside it
for {set t 0} {$t < 3} {incr t} {
    set level [expr {$ladder_edge + 0.7 + $t * $track_pitch}]
    foreach net [lindex $far_tracks $t] {
        if {[dict exists $column_x $net]} {
            set y [expr {[string match tp* $net] ? $level : -$level}]
            set xt [dict get $track_x $net]
            set xc [dict get $column_x $net]
            dict lappend track_ys $net $y
            hwire m2 [expr {$xt - 0.2}] [expr {$xc + 0.2}] $y
            via2 $xc $y
            dict lappend column_y $net $y
        }
    }
}
dict for {net ys} $track_ys {
    set x [dict get $track_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    vwire m2 $x $y1 $y2
    tag $net m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 [expr {$net eq "vcm"}]
}

# Tap pairs, one band each, rows alternating ABBA and BAAB
# A fingers take the positive tap from the rail above their row, B fingers the negative one from the
# rail below, so that both taps see the same rail length. Every pair of fingers shares its drain.
# The drain buses swap places from row to row, so that each gate rail runs beside sp in one row and
# beside sn in the next and couples into both equally.
# A neutraliser island takes its gate from the rail of its letter and puts every strip on the far
# drain bus: an A island on sn, a B island on sp, A on the left in even rows and on the right in odd.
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

# Bands stacked down the middle of the ladder's height
set bands_height -1.2
foreach k {0 1 2 3 4 5} {
    if {$k == 0} {
        set h [expr {double($tap0_w) / $tap0_nf}]; set rows $tap0_rows
    } else {
        set h [expr {double($tap_w) / $tap_nf}]; set rows $tap_rows
    }
    set bands_height [expr {$bands_height + 3.2 + $h + ($rows - 1) * ($h + 2.2)}]
}
set band_top [expr {$bands_height / 2.0}]
set tap_rows_y [list [expr {$band_top + 0.9}]]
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
    lassign [row_geometry $k] p fingers half island_nf island_x reach
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $h l $l nf $fingers guard 0]
    if {$island_nf} {
        set island [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
            w $h l $l nf $island_nf guard 0]
    }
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
        if {$r % 2} {
            lassign [list $sn_y $sp_y] sp_y sn_y
        }
        rect m2 [expr {$sp_x - 0.2}] [expr {$sp_y - $bus_h / 2.0}] $reach [expr {$sp_y + $bus_h / 2.0}]
        rect m2 [expr {-$half}] [expr {$ik_y - $bus_h / 2.0}] $half [expr {$ik_y + $bus_h / 2.0}]
        rect m2 [expr {-$reach}] [expr {$sn_y - $bus_h / 2.0}] [expr {-$sp_x + 0.2}] [expr {$sn_y + $bus_h / 2.0}]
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

        # Neutraliser islands, gates to their rail and every strip to the far drain bus
        if {$island_nf} {
            foreach side {-1 1} {
                set xi [expr {$side * $island_x}]
                place $island $xi $yc
                set letter [expr {($side < 0) == ($r % 2 == 0) ? "A" : "B"}]
                for {set i 0} {$i < $island_nf} {incr i} {
                    set xf [expr {$xi + ($i - ($island_nf - 1) / 2.0) * $p}]
                    if {$letter eq "A"} {
                        via1 $xf [expr {$yc + $h / 2.0 + 0.29}]
                    } else {
                        via1 $xf [expr {$yc - $h / 2.0 - 0.29}]
                    }
                }
                set y [expr {$letter eq "A" ? $sn_y : $sp_y}]
                for {set j 0} {$j <= $island_nf} {incr j} {
                    via1 [expr {$xi + ($j - $island_nf / 2.0) * $p}] $y [expr {$bus_h - 0.2}]
                }
            }
        }
        lappend ik_ys $ik_y
        lappend sp_rows $sp_y
        lappend sn_rows $sn_y
    }

    # Gate rails, A above each row and B below it, both to their columns
    foreach yc $row_ys {
        set ya [expr {$yc + $h / 2.0 + 0.51}]
        set yb [expr {$yc - $h / 2.0 - 0.51}]
        rect m2 [expr {$xa - 0.2}] [expr {$ya - 0.4}] $reach [expr {$ya + 0.4}]
        rect m2 [expr {$xb - 0.2}] [expr {$yb - 0.4}] $reach [expr {$yb + 0.4}]
        via2 $xa $ya
        via2 $xb $yb
        lappend rail_a_ys $ya
        lappend rail_b_ys $yb
    }

    # Tail strap up the middle
    dict lappend column_y $gate_p {*}$rail_a_ys
    dict lappend column_y $gate_n {*}$rail_b_ys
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

# Gate columns, each from the ladder to its rails
dict for {net ys} $column_y {
    set x [dict get $column_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    vwire m3 $x $y1 $y2
    tag $net m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 [regexp {^(inp|inn)$} $net]
}

# Substrate ring, a strip between the ladder and the columns, rows between the bands, and strips
# beside the bands
# The strips keep every n-diffusion within the latch-up distance of a tap.
tap_strip [expr {$ring_left - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_right + 0.2}] [expr {$ring_top + 0.2}]
tap_strip [expr {$ring_left - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$ring_right + 0.2}] [expr {$ring_bottom + 0.2}]
foreach x [list $ring_left $near_vss_x $ring_right] {
    tap_strip [expr {$x - 0.2}] [expr {$ring_bottom - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + 0.2}] 0.6
}
foreach y $tap_rows_y {
    tap_strip $near_vss_x [expr {$y - 0.2}] $ring_right [expr {$y + 0.2}] 0.6
}
foreach y1 [lrange $tap_rows_y 0 end-1] y2 [lrange $tap_rows_y 1 end] {
    foreach x [list [expr {-$strip_x}] $strip_x] {
        tap_strip [expr {$x - 0.2}] $y2 [expr {$x + 0.2}] $y1 0.6
    }
}
tag vss m1 [expr {$ring_left - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_right + 0.2}] [expr {$ring_top + 0.2}] 1

select top cell
gds write $out_dir/vga_core.gds
quit -noprompt
