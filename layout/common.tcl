if {[info exists env(LAYOUT_OUT)]} {
    set out_dir $env(LAYOUT_OUT)
} else {
    set out_dir build/layout
}
file mkdir $out_dir

# Helpers
proc snapped {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc setbox {x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y {h 0.26}} {
    setbox [expr {$x - 0.13}] [expr {$y - $h / 2}] [expr {$x + 0.13}] [expr {$y + $h / 2}]
    sky130::via1_draw
}

proc via2 {x y {h 0.3}} {
    setbox [expr {$x - 0.15}] [expr {$y - $h / 2}] [expr {$x + 0.15}] [expr {$y + $h / 2}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    sky130::via3_draw
}

# metal1 up to metal3 at one point
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snapped $x]um [snapped $y]um
}

proc tag {name layer x1 y1 x2 y2 {port 0}} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

proc hwire {layer x1 x2 y {w 0.4}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]
}

# Tap strip, horizontal or vertical, from li up to metal1
# Contacts stop short of the ends by inset, so that strips can cross without merging their cuts.
proc tap_strip {x1 y1 x2 y2 {inset 0.12} {diffusion psd} {contact psc}} {
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2}]
        rect $contact [expr {$x1 + $inset}] [expr {$cy - 0.085}] [expr {$x2 - $inset}] [expr {$cy + 0.085}]
        rect mcon [expr {$x1 + $inset}] [expr {$cy - 0.085}] [expr {$x2 - $inset}] [expr {$cy + 0.085}]
        rect $diffusion $x1 [expr {$cy - 0.085}] $x2 [expr {$cy + 0.085}]
        rect li [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
        rect m1 [expr {$x1 + 0.06}] [expr {$cy - 0.2}] [expr {$x2 - 0.06}] [expr {$cy + 0.2}]
    } else {
        set cx [expr {($x1 + $x2) / 2}]
        rect $contact [expr {$cx - 0.085}] [expr {$y1 + $inset}] [expr {$cx + 0.085}] [expr {$y2 - $inset}]
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + $inset}] [expr {$cx + 0.085}] [expr {$y2 - $inset}]
        rect $diffusion [expr {$cx - 0.085}] $y1 [expr {$cx + 0.085}] $y2
        rect li [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
        rect m1 [expr {$cx - 0.2}] [expr {$y1 + 0.06}] [expr {$cx + 0.2}] [expr {$y2 - 0.06}]
    }
}
