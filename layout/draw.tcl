# Layout drawing helpers

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# Place a cut with 0.38 um pads on both metals
proc via {type x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $type] {
        rect $metal [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
    rect $type [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Substrate or well tie strip with its Metal1 rail
proc tie {diff contact x0 y0 x1 y1} {
    rect metal1 $x0 $y0 $x1 $y1
    rect $diff $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

proc pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Lower and upper edge of a placed device's active, from the geometry that its script keeps
proc bottom {name} { global geometry; return [lindex $geometry($name) 3] }
proc top {name} { global geometry; return [lindex $geometry($name) 4] }

# Run a stripe's Metal2 from the device to y, stopping inset short of the active's far edge
proc extend {name k y {inset 0.03}} {
    set x [stripe $name $k]
    set low [expr {min($y, [bottom $name] + $inset)}]
    set high [expr {max($y, [top $name] - $inset)}]
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}
