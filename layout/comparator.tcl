# comparator layout

# device sizes: w per finger, l, fingers
set size(pair)   {3.5 1    8}
set size(dummy)  {3.5 1    1}
set size(tail)   {10  1    6}
set size(bypass) {10  5    1}
set size(mirror) {0.3 2    1}
set size(gain)   {0.3 1    1}
set size(small)  {1   0.3  1}
set size(tail2)  {2   2    2}
set size(load)   {2   4    1}
set size(M9)     {1   0.13 1}
set size(M10)    {0.5 0.13 1}
set size(M11)    {0.3 0.13 1}
set size(M12)    {0.3 0.13 1}
set size(M13)    {0.5 0.13 1}
set size(M14)    {0.25 0.13 1}
set res_w 0.5
set res_l 12.2
set res_stripes 5
set ch_side 1.6

# pair row: stripe 0 at x0, pitch of l + 0.38
set x0 1.5
set pitch 1.38

# rows (bottom edge of active) and horizontal buses
set y_res 1.3
set y_a 6.2
set y_b 7.1
set y_pair 7.9
set y_tail 12.15
set y_top 14.3
set y_vdd 25.05
set y_n 1.3
set y_d 2.6
set y_inv 3.6
set y_local 5.45
set y_small 7.9
set y_tail2 9.65
set y_bias 11.6
set y_cap 19.5

drc off
units microns
snap internal
load comparator -force

source [file join [file dirname [info script]] draw.tcl]

# Place a transistor with its active's lower left corner at x, y.
# gate is bottom or top for the side of the gate contacts, or none.
proc device {name type key x y {gate bottom}} {
    global size geometry
    lassign $size($key) w l nf
    set pitch [expr {$l + 0.38}]
    set origin_x [expr {$x + $nf * $pitch / 2.0 + 0.15}]
    switch $gate {
        bottom {set origin_y [expr {$y + $w / 2.0 - 0.095}]; set contacts {topc 0 botc 1}}
        top    {set origin_y [expr {$y + $w / 2.0 + 0.095}]; set contacts {topc 1 botc 0}}
        none   {set origin_y [expr {$y + $w / 2.0}]; set contacts {topc 0 botc 0}}
    }
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf {*}$contacts viagate 0 guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box $origin_x $origin_y $origin_x $origin_y
    getcell $def child 0 0 parent $origin_x $origin_y
    identify $name
    select clear
    set geometry($name) [list $x $pitch $nf $y [expr {$y + $w}] $l]
}

# Source or drain stripe k of a device, counted from the left.
# Under 0.3 um the contacts sit on a dogbone 30 nm further out.
proc stripe {name k} {
    global geometry
    lassign $geometry($name) x pitch nf bottom top
    set x [expr {$x + 0.15 + $k * $pitch}]
    if {$top - $bottom < 0.3} {
        set x [expr {$x + ($k == 0 ? -0.03 : 0.03)}]
    }
    return $x
}

# Centre of gate finger k
proc finger {name k} {
    global geometry
    lassign $geometry($name) x pitch
    return [expr {$x + 0.15 + ($k + 0.5) * $pitch}]
}

# Metal1 bar over a device's gate contacts, below or above its active
proc gate_bar {name side x0 x1} {
    if {$side eq "bottom"} {
        set y [bottom $name]
        rect metal1 $x0 [expr {$y - 0.30}] $x1 [expr {$y - 0.14}]
    } else {
        set y [top $name]
        rect metal1 $x0 [expr {$y + 0.14}] $x1 [expr {$y + 0.30}]
    }
}

proc gate_y {name side} {
    if {$side eq "bottom"} {return [expr {[bottom $name] - 0.22}]}
    return [expr {[top $name] + 0.22}]
}

# Place a resistor turned so that its stripes run along x, lower left corner at x, y.
# Each load is drawn as straight stripes joined in series by Metal1, because the
# generator's snake extracts with both ends on one node.
proc resistor {name x y} {
    global res_w res_l res_stripes
    box 0 0 0 0
    magic::gencell sg13g2::rhigh $name w $res_w l $res_l nx $res_stripes bar 0 guard 0 doports 0 vias 0
    select cell $name
    clockwise 90
    select cell $name
    move to $x $y
    select clear
}

# Metal1 end pad of resistor stripe i, on the left or right end
proc res_pad {x y side i} {
    global res_l
    set length [expr {$res_l + 0.86}]
    set xc [expr {$side eq "left" ? $x + 0.19 : $x + $length - 0.19}]
    set yc [expr {$y + 0.25 + 0.98 * $i}]
    return [list $xc $yc]
}

# Join two stripes of a resistor at one end
proc res_link {x y side i} {
    lassign [res_pad $x $y $side $i] xc y0
    lassign [res_pad $x $y $side [expr {$i + 1}]] xc y1
    rect metal1 [expr {$xc - 0.145}] [expr {$y0 - 0.23}] [expr {$xc + 0.145}] [expr {$y1 + 0.23}]
}

# Place the pair row: a dummy, M1, M2 and a dummy on one diffusion, sharing the tail stripes
proc pair_x {k} { global x0 pitch; return [expr {$x0 + $k * $pitch}] }
device Mdummy1 pmos dummy [expr {[pair_x 0] - 0.15}] $y_pair top
device M1 pmos pair [expr {[pair_x 1] - 0.15}] $y_pair
device M2 pmos pair [expr {[pair_x 9] - 0.15}] $y_pair
device Mdummy2 pmos dummy [expr {[pair_x 17] - 0.15}] $y_pair top
set pair_left [expr {[pair_x 0] - 0.15}]
set pair_right [expr {[pair_x 18] + 0.15}]

# Place the loads below the pair, R2 mirrored on R1
set res_length [expr {$res_l + 0.86}]
set centre [pair_x 9]
set r1_x [expr {$centre - 0.4 - $res_length}]
set r2_x [expr {$centre + 0.4}]
resistor R1 $r1_x $y_res
resistor R2 $r2_x $y_res

# Place the tail and the inn bypass above the pair
set tail_half [expr {6 * $pitch / 2.0 + 0.15}]
device MT pmos tail [expr {$centre - $tail_half}] $y_top
set bypass_x [expr {$centre + $tail_half + 0.6}]
device M18 pmos bypass $bypass_x $y_top

# Place the second stage column: NMOS row with gates on top, PMOS above
set column 28.6
device M4 nmos mirror $column $y_n top
device M3 nmos mirror [expr {$column + 3.28}] $y_n top
device M5 nmos gain [expr {$column + 6.56}] $y_n top
set slot [expr {$column + 9.24}]
foreach {n p} {M10 M9 M12 M11 M14 M13} {
    device $n nmos $n $slot $y_n top
    device $p pmos $p $slot $y_inv none
    set slot [expr {$slot + 1.81}]
}
set column_right [expr {$slot - 1.0}]
device M15 pmos small $column $y_small
device M16 pmos small [expr {[stripe M3 1] - 0.83}] $y_small
device M17 pmos tail2 $column $y_bias
device M6 pmos load [expr {[stripe M5 1] - 0.15}] $y_bias

# Tie the substrate and the wells
set right [expr {$column_right + 0.4}]
tie psd psc 0.3 0 $right 0.5
rect nwell [expr {$pair_left - 0.31}] [expr {$y_pair - 0.31}] [expr {$pair_right + 0.31}] [expr {$y_tail + 0.55}]
tie nsd nsc $pair_left [expr {$y_tail - 0.25}] $pair_right [expr {$y_tail + 0.25}]
set small_right [expr {[stripe M16 1] + 0.15}]
rect nwell [expr {$column - 0.31}] [expr {$y_small - 0.31}] [expr {$small_right + 0.31}] [expr {$y_tail2 + 0.55}]
tie nsd nsc $column [expr {$y_tail2 - 0.25}] $small_right [expr {$y_tail2 + 0.25}]
set well_left [expr {[stripe MT 0] - 0.46}]
rect nwell $well_left [expr {$y_top - 0.31}] [expr {$right + 0.31}] [expr {$y_vdd + 0.55}]
rect nwell [expr {$column - 0.31}] [expr {$y_bias - 0.6}] [expr {$right + 0.31}] $y_top
set inverter_left [expr {$column + 9.24 - 0.31}]
rect nwell $inverter_left [expr {$y_inv - 0.31}] [expr {$right + 0.31}] $y_bias
tie nsd nsc [expr {$well_left + 0.3}] [expr {$y_vdd - 0.25}] $right [expr {$y_vdd + 0.25}]
tie nsd nsc [expr {$inverter_left + 0.3}] [expr {$y_local - 0.25}] $right [expr {$y_local + 0.25}]

# Connect the dummies: gate, source and drain to the tail tie
foreach {name k} {Mdummy1 0 Mdummy2 17} {
    rect metal1 [expr {[pair_x $k] - 0.15}] [expr {$y_pair + 3.35}] [expr {[pair_x [expr {$k + 1}]] + 0.15}] $y_tail
}

# Connect tail: pair sources up to the tie, tail drains down to it
foreach k {3 5 7 9 11 13 15} {
    set x [pair_x $k]
    rect metal1 [expr {$x - 0.15}] [expr {$y_pair + 3.3}] [expr {$x + 0.15}] $y_tail
}
foreach k {1 3 5} {
    extend MT $k $y_tail 0.1
    via via1 [stripe MT $k] $y_tail
}

# Connect a and b: drains down to their buses
foreach k {2 4 6 8} {
    rect metal2 [expr {[pair_x $k] - 0.1}] $y_a [expr {[pair_x $k] + 0.1}] [expr {$y_pair + 0.1}]
    via via2 [pair_x $k] $y_a
}
foreach k {10 12 14 16} {
    rect metal2 [expr {[pair_x $k] - 0.1}] $y_b [expr {[pair_x $k] + 0.1}] [expr {$y_pair + 0.1}]
    via via2 [pair_x $k] $y_b
}

# Connect the loads in series, a and b at the inner ends of the top stripes
foreach {name x ends} [list R1 $r1_x {right left right left} R2 $r2_x {left right left right}] {
    for {set i 0} {$i < 4} {incr i} {
        res_link $x $y_res [lindex $ends $i] $i
    }
}
lassign [res_pad $r1_x $y_res left 0] x y
rect metal1 [expr {$x - 0.145}] 0.3 [expr {$x + 0.145}] $y
lassign [res_pad $r2_x $y_res right 0] x y
rect metal1 [expr {$x - 0.145}] 0.3 [expr {$x + 0.145}] $y
lassign [res_pad $r1_x $y_res right 4] x_ra y
via via1 $x_ra $y
rect metal2 [expr {$x_ra - 0.1}] $y [expr {$x_ra + 0.1}] $y_a
via via2 $x_ra $y_a
lassign [res_pad $r2_x $y_res left 4] x_rb y
via via1 $x_rb $y
rect metal2 [expr {$x_rb - 0.1}] $y [expr {$x_rb + 0.1}] $y_b
via via2 $x_rb $y_b

# Run a and b to the small pair; their gates reach out sideways past d and e
set x_ga [expr {$column - 0.7}]
set x_gb [expr {$small_right + 0.75}]
rect metal3 [expr {[pair_x 2] - 0.19}] [expr {$y_a - 0.15}] [expr {$x_ga + 0.19}] [expr {$y_a + 0.15}]
rect metal3 [expr {$x_rb - 0.19}] [expr {$y_b - 0.15}] [expr {$x_gb + 0.19}] [expr {$y_b + 0.15}]
gate_bar M15 bottom [expr {$x_ga - 0.19}] [expr {[finger M15 0] + 0.2}]
gate_bar M16 bottom [expr {[finger M16 0] - 0.2}] [expr {$x_gb + 0.19}]
foreach {x y} [list $x_ga $y_a $x_gb $y_b] {
    set y_gate [gate_y M15 bottom]
    via via1 $x $y_gate
    rect metal2 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $y_gate
    via via2 $x $y
}

# Connect inp and inn: gate bars below the pair
gate_bar M1 bottom [expr {[finger M1 0] - 0.43}] [expr {[finger M1 7] + 0.43}]
gate_bar M2 bottom [expr {[finger M2 0] - 0.43}] [expr {[finger M2 7] + 0.43}]

# Connect inn up to the bypass gate and CH on Metal4
set x_inn [finger M2 6]
set y_inn [gate_y M2 bottom]
set y_bypass [gate_y M18 bottom]
foreach type {via1 via2 via3} {
    via $type $x_inn $y_inn
    via $type $x_inn $y_bypass
}
rect metal4 [expr {$x_inn - 0.19}] $y_inn [expr {$x_inn + 0.19}] [expr {$y_cap - 3.0}]
gate_bar M18 bottom [expr {[finger M18 0] - 2.43}] [expr {[finger M18 0] + 2.43}]

# Connect pcmp: tail gate bar
gate_bar MT bottom [expr {[finger MT 0] - 0.43}] [expr {[finger MT 5] + 0.43}]

# Connect vdd: tail, bypass, M17 and M6 sources up to the rail
foreach {name k} {MT 0 MT 2 MT 4 MT 6 M18 0 M18 1 M17 0 M17 2 M6 1} {
    extend $name $k $y_vdd 0.1
    via via1 [stripe $name $k] $y_vdd
}
extend M6 1 $y_local 0.1
via via1 [stripe M6 1] $y_local
foreach name {M9 M11 M13} {
    extend $name 0 $y_local 0.1
    via via1 [stripe $name 0] $y_local
}
rect metal2 [stripe M6 1] [expr {$y_local - 0.19}] [stripe M13 0] [expr {$y_local + 0.19}]

# Widen the Metal1 of the narrow devices to its minimum area
foreach name {M4 M3 M5 M10 M12 M14} {
    foreach k {0 1} {
        set x [stripe $name $k]
        rect metal1 [expr {$x - 0.15}] [expr {[bottom $name] - 0.25}] [expr {$x + 0.15}] [expr {[bottom $name] + 0.1}]
    }
}
foreach k {0 1} {
    set x [stripe M11 $k]
    rect metal1 [expr {$x - 0.15}] [expr {[top M11] - 0.1}] [expr {$x + 0.15}] [expr {[top M11] + 0.25}]
}

# Connect vss: NMOS sources down to the rail
foreach {name k} {M4 1 M3 0 M5 0 M10 0 M12 0 M14 0} {
    extend $name $k 0.25 0.1
    via via1 [stripe $name $k] 0.25
}

# Connect e: mirror gates to the M3 drain, drain up to M16
gate_bar M4 top [expr {[finger M4 0] - 0.93}] [expr {[stripe M3 1] + 0.15}]
set x [stripe M3 1]
rect metal1 [expr {$x - 0.15}] [expr {[top M3] - 0.1}] [expr {$x + 0.15}] [expr {[top M3] + 0.3}]
extend M3 1 [expr {[bottom M16] + 0.1}] 0.1

# Connect d: M4 drain up to M15, over to the M5 gate
extend M4 0 [expr {[bottom M15] + 0.1}] 0.1
via via2 [stripe M4 0] $y_d
set x [finger M5 0]
rect metal3 [expr {[stripe M4 0] - 0.19}] [expr {$y_d - 0.15}] [expr {$x + 0.19}] [expr {$y_d + 0.15}]
via via2 $x $y_d
via via1 $x $y_d
rect metal1 [expr {$x - 0.1}] [gate_y M5 top] [expr {$x + 0.1}] $y_d
gate_bar M5 top [expr {$x - 0.43}] [expr {$x + 0.43}]

# Connect tail2: small pair sources and M17 drain to the small well tie
extend M15 1 $y_tail2 0.1
via via1 [stripe M15 1] $y_tail2
extend M16 0 $y_tail2 0.1
via via1 [stripe M16 0] $y_tail2
extend M17 1 $y_tail2 0.1
via via1 [stripe M17 1] $y_tail2

# Connect pbias: M17 and M6 gates
gate_bar M17 bottom [expr {[finger M17 0] - 0.93}] [expr {[finger M6 0] + 1.93}]

# Connect c: M5 drain up to M6
extend M5 1 [expr {[bottom M6] + 0.1}] 0.1

# Connect the output inverters: poly gates through the gap, drains joined,
# each input brought from the previous drain on a Metal2 jog
set previous M5
foreach {n p} {M10 M9 M12 M11 M14 M13} {
    set x [finger $n 0]
    rect poly [expr {$x - 0.065}] [expr {[top $n] + 0.3}] [expr {$x + 0.065}] [expr {[bottom $p] - 0.1}]
    set x0 [expr {min([stripe $n 1], [stripe $p 1]) - 0.1}]
    set x1 [expr {max([stripe $n 1], [stripe $p 1]) + 0.1}]
    rect metal2 $x0 [expr {[top $n] - 0.1}] $x1 [expr {[bottom $p] + 0.1}]
    set y [expr {[gate_y $n top] + 0.02}]
    set x_jog [expr {[stripe $n 0] - 0.65}]
    rect metal2 [expr {[stripe $previous 1] - 0.1}] [expr {$y - 0.1}] $x_jog [expr {$y + 0.1}]
    via via1 $x_jog $y
    rect metal1 $x_jog [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    set previous $n
}

# Place CH over the bypass, top plate on inn, bottom plate on outb
set x_cap $x_inn
set half [expr {$ch_side / 2.0 + 0.6}]
box [expr {$x_cap - $half}] [expr {$y_cap - $half}] [expr {$x_cap - $half}] [expr {$y_cap - $half}]
magic::gencell sg13g2::cap_cmim CH w $ch_side l $ch_side wmin $ch_side lmin $ch_side
select clear
set y_island [expr {$y_cap - 3.0}]
via via4 $x_inn $y_island
rect metal5 [expr {$x_inn - 0.4}] [expr {$y_island - 0.4}] [expr {$x_inn + 0.4}] [expr {$y_island + 0.4}]
rect via5 [expr {$x_inn - 0.31}] [expr {$y_island - 0.31}] [expr {$x_inn + 0.31}] [expr {$y_island + 0.31}]
rect metal6 [expr {$x_inn - 0.82}] [expr {$y_island - 0.82}] [expr {$x_inn + 0.82}] [expr {$y_cap - 0.6}]
set x_outb [stripe M12 1]
set y_outb [expr {$y_inv - 0.7}]
foreach type {via2 via3 via4} {
    via $type $x_outb $y_outb
}
rect metal5 [expr {$x_outb - 0.2}] $y_outb [expr {$x_outb + 0.2}] [expr {$y_cap + 0.2}]
rect metal5 [expr {$x_cap + 1.0}] [expr {$y_cap - 0.2}] [expr {$x_outb + 0.2}] [expr {$y_cap + 0.2}]

# Label the ports in schematic order
pin vdd metal1 [expr {$well_left + 0.3}] [expr {$y_vdd - 0.25}] [expr {$well_left + 1.3}] [expr {$y_vdd + 0.25}]
pin vss metal1 0.3 0 1.3 0.5
set y [gate_y M1 bottom]
pin inp metal1 [finger M1 0] [expr {$y - 0.08}] [finger M1 1] [expr {$y + 0.08}]
pin inn metal1 [finger M2 0] [expr {$y - 0.08}] [finger M2 1] [expr {$y + 0.08}]
set x [stripe M14 1]
pin out metal2 [expr {$x - 0.1}] [top M14] [expr {$x + 0.1}] [expr {[top M14] + 0.5}]
set y [gate_y M17 bottom]
pin pbias metal1 [finger M17 0] [expr {$y - 0.08}] [finger M17 1] [expr {$y + 0.08}]
set y [gate_y MT bottom]
pin pcmp metal1 [finger MT 0] [expr {$y - 0.08}] [finger MT 1] [expr {$y + 0.08}]

save comparator
gds write ../comparator.gds

# Add nSD and EXTBlock over the loads, equal to their pSD, which this Magic
# does not write for rhigh.
exec klayout -b -r [file join [file dirname [info script]] resistor_marks.py] -rd gds=../comparator.gds -rd kind=rhigh

quit -noprompt
