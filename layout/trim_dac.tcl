# trim_dac layout

# set device sizes
set unit_w 1
set unit_l 44
set switch_w 0.5
set switch_l 0.13
set invp_w 0.6
set invn_w 0.3
set inv_l 0.13
set res_w 0.5
set res_l 27
set res_stripes 4

# order the array slots, bottom to top (unit number or D for a dummy)
set slots {D 8 4 9 2 10 5 11 1 12 6 13 3 14 7 15 D}
set unit_bit {0 1 1 2 2 2 2 3 3 3 3 3 3 3 3}

# place the rows of the switch block and the array
set y_vss 0
set y_invn 1.0
set y_vdd 2.4
set y_invp 3.5
set y_switch 5.0
set y_bl 6.3
set y_vth 7.0
set y_jog {0 8.0 8.8 9.6}
set y_link 9.85
set y_array 11.0
set pitch [expr {$unit_w + 1.0}]
set tie_after {4 11}
set tie_gap 0.6
set slice 4.0

set options {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0}

load trim_dac -force
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a transistor by the centre of its channel. The generator puts the
# cell's lower left corner (well or poly end) on the box.
proc mos {name model w l x y} {
    global options
    set margin [expr {[string match *pmos $model] ? 0.31 : 0}]
    set bottom [expr {[string match *pmos $model] ? 0.31 : 0.18}]
    set x0 [expr {$x - $l / 2.0 - 0.34 - $margin}]
    set y0 [expr {$y - $w / 2.0 - $bottom}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::$model $name w $w l $l nf 1 {*}$options
}

# drop a via from metal n+1 to metal n, with 0.3 um pads
proc via {n x y} {
    set lower [expr {$n == 1 ? "metal1" : "metal2"}]
    set upper [expr {$n == 1 ? "metal2" : "metal3"}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# label a port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# lay out the unit array (drain left, source right, gate contact on top)
puts "placing the unit array"
set drain_x [expr {-$unit_l / 2.0 - 0.19}]
set source_x [expr {$unit_l / 2.0 + 0.19}]
set left_edge [expr {$drain_x - 0.13}]
set right_edge [expr {$source_x + 0.13}]
set vdd_x1 [expr {$right_edge + 0.38}]
set vdd_x2 [expr {$vdd_x1 + 1.2}]
set gate_y [expr {$unit_w / 2.0 + 0.14}]
for {set bit 0} {$bit < 4} {incr bit} {
    set bus($bit) [expr {$left_edge - 0.68 - 0.8 * (3 - $bit)}]
    set bus_top($bit) 0
}

# The tie rows across the array keep every part of the 44 um long units
# within the 20 um that the latch-up rule allows from a well tie.
set y $y_array
for {set slot 0} {$slot < 17} {incr slot} {
    set unit [lindex $slots $slot]
    if {$unit eq "D"} {
        mos DUMMY$slot sg13_lv_pmos $unit_w $unit_l 0 $y
        # Metal1 over the whole dummy ties drain, gate and source to vdd
        rect metal1 $left_edge [expr {$y - $unit_w / 2.0 + 0.07}] $vdd_x1 [expr {$y + $gate_y + 0.16}]
    } else {
        set bit [lindex $unit_bit [expr {$unit - 1}]]
        mos MU$unit sg13_lv_pmos $unit_w $unit_l 0 $y
        rect metal1 $bus($bit) [expr {$y - 0.15}] $left_edge [expr {$y + 0.15}]
        via 1 $bus($bit) $y
        rect metal1 $right_edge [expr {$y - 0.15}] $vdd_x1 [expr {$y + 0.15}]
        rect metal1 -0.25 [expr {$y + $gate_y - 0.065}] 0.25 [expr {$y + $gate_y + 0.225}]
        via 1 0 [expr {$y + $gate_y + 0.08}]
        if {$y > $bus_top($bit)} {set bus_top($bit) $y}
    }
    set top_y $y
    set y [expr {$y + $pitch}]
    if {$slot in $tie_after} {
        rect nsd $left_edge [expr {$y - $pitch + $gate_y + 0.38}] [expr {$vdd_x2 - 0.25}] [expr {$y - $pitch + $gate_y + 0.88}]
        rect nsc [expr {$left_edge + 0.1}] [expr {$y - $pitch + $gate_y + 0.48}] [expr {$vdd_x1 + 0.45}] [expr {$y - $pitch + $gate_y + 0.78}]
        set y [expr {$y + $tie_gap}]
    }
}

# tie the array well to vdd
rect nwell [expr {$left_edge - 0.38}] [expr {$y_array - $unit_w / 2.0 - 0.4}] [expr {$vdd_x2 + 0.3}] [expr {$top_y + $unit_w / 2.0 + 0.4}]
rect nsd [expr {$vdd_x1 + 0.25}] [expr {$y_array - 0.5}] [expr {$vdd_x2 - 0.25}] [expr {$top_y + 0.4}]
rect nsc [expr {$vdd_x1 + 0.45}] [expr {$y_array - 0.3}] [expr {$vdd_x2 - 0.45}] [expr {$top_y + 0.2}]
rect metal1 $vdd_x1 [expr {$y_link - 0.3}] $vdd_x2 [expr {$top_y + $gate_y + 0.16}]

# run pbias over the gates
set pbias_y0 [expr {$y_array + $pitch + $gate_y - 0.07}]
rect metal2 -0.15 $pbias_y0 0.15 [expr {$top_y + 1.0}]

# build one switch slice per bit (columns bl, codeb, tap, code, vth)
puts "placing the switch slices"
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {$bus(0) - 1.6 + $slice * $bit}]
    set c_bl $x
    set c_codeb [expr {$x + 0.8}]
    set c_tap [expr {$x + 1.6}]
    set c_code [expr {$x + 2.4}]
    set c_vth [expr {$x + 3.2}]

    # join the bl and dump switches at their tap
    mos MBL$bit sg13_lv_pmos $switch_w $switch_l $c_codeb $y_switch
    mos MDUMP$bit sg13_lv_pmos $switch_w $switch_l $c_code $y_switch
    rect metal1 [expr {$c_bl - 0.15}] [expr {$y_switch - 0.15}] [expr {$c_codeb - 0.125}] [expr {$y_switch + 0.15}]
    rect metal1 [expr {$c_codeb + 0.125}] [expr {$y_switch - 0.15}] [expr {$c_code - 0.125}] [expr {$y_switch + 0.15}]
    rect metal1 [expr {$c_code + 0.125}] [expr {$y_switch - 0.15}] [expr {$c_vth + 0.15}] [expr {$y_switch + 0.15}]
    set gate [expr {$y_switch + $switch_w / 2.0 + 0.14}]
    foreach column [list $c_codeb $c_code] {
        rect metal1 [expr {$column - 0.15}] $gate [expr {$column + 0.15}] [expr {$gate + 0.3}]
        via 1 $column [expr {$gate + 0.15}]
    }
    via 1 $c_bl $y_switch
    via 1 $c_tap $y_switch
    via 1 $c_vth $y_switch
    rect metal2 [expr {$c_bl - 0.15}] $y_switch [expr {$c_bl + 0.15}] [expr {$y_bl + 0.15}]
    via 2 $c_bl $y_bl
    rect metal2 [expr {$c_vth - 0.15}] $y_switch [expr {$c_vth + 0.15}] [expr {$y_vth + 0.15}]
    via 2 $c_vth $y_vth

    # add the code inverter
    mos MINVP$bit sg13_lv_pmos $invp_w $inv_l $c_code $y_invp
    rect metal1 [expr {$c_codeb - 0.15}] [expr {$y_invp - 0.15}] [expr {$c_code - 0.125}] [expr {$y_invp + 0.15}]
    rect metal1 [expr {$c_code + 0.125}] $y_vdd [expr {$c_code + 0.385}] $y_invp
    via 1 $c_codeb $y_invp
    set gate [expr {$y_invp + $invp_w / 2.0 + 0.14}]
    rect metal1 [expr {$c_code - 0.15}] $gate [expr {$c_code + 0.15}] [expr {$gate + 0.3}]
    via 1 $c_code [expr {$gate + 0.15}]

    mos MINVN$bit sg13_lv_nmos $invn_w $inv_l $c_code $y_invn
    rect metal1 $c_codeb [expr {$y_invn - 0.08}] [expr {$c_code - 0.125}] [expr {$y_invn + 0.08}]
    rect metal1 [expr {$c_code + 0.125}] $y_vss [expr {$c_code + 0.385}] [expr {$y_invn + 0.08}]
    via 1 $c_codeb $y_invn
    set gate [expr {$y_invn + $invn_w / 2.0 + 0.14}]
    rect metal1 [expr {$c_code - 0.15}] $gate [expr {$c_code + 0.15}] [expr {$gate + 0.3}]
    via 1 $c_code [expr {$gate + 0.15}]

    # run codeb and code, with code entering at the bottom edge
    set switch_gate [expr {$y_switch + $switch_w / 2.0 + 0.44}]
    rect metal2 [expr {$c_codeb - 0.15}] [expr {$y_invn - 0.15}] [expr {$c_codeb + 0.15}] $switch_gate
    rect metal2 [expr {$c_code - 0.15}] [expr {$y_vss - 0.3}] [expr {$c_code + 0.15}] $switch_gate
    set code_x($bit) $c_code

    # bring the tap down from the array, with a jog for bits 1 to 3
    if {$bit == 0} {
        rect metal2 [expr {$c_tap - 0.15}] [expr {$y_switch - 0.15}] [expr {$c_tap + 0.15}] [expr {$bus_top(0) + 0.15}]
    } else {
        set jog [lindex $y_jog $bit]
        rect metal2 [expr {$c_tap - 0.15}] [expr {$y_switch - 0.15}] [expr {$c_tap + 0.15}] [expr {$jog + 0.15}]
        rect metal2 [expr {$bus($bit) - 0.15}] [expr {$jog - 0.15}] [expr {$c_tap + 0.15}] [expr {$jog + 0.15}]
        rect metal2 [expr {$bus($bit) - 0.15}] [expr {$jog - 0.15}] [expr {$bus($bit) + 0.15}] [expr {$bus_top($bit) + 0.15}]
    }
}
set slices_x1 [expr {$bus(0) - 1.6 - 0.5}]
set slices_x2 [expr {$bus(0) - 1.6 + 4 * $slice - 0.5}]

# tie the switch well under the vdd rail
rect nwell [expr {$slices_x1 + 0.2}] [expr {$y_vdd - 0.6}] [expr {$slices_x2}] [expr {$y_switch + $switch_w / 2.0 + 0.65}]
rect nsd [expr {$slices_x1 + 0.5}] [expr {$y_vdd - 0.3}] [expr {$slices_x2 - 0.3}] [expr {$y_vdd + 0.3}]
rect nsc [expr {$slices_x1 + 0.6}] [expr {$y_vdd - 0.15}] [expr {$slices_x2 - 0.4}] [expr {$y_vdd + 0.15}]
set link_x [expr {$slices_x2 + 0.6}]
rect metal1 $slices_x1 [expr {$y_vdd - 0.25}] [expr {$link_x + 0.15}] [expr {$y_vdd + 0.25}]

# tie the substrate under the vss rail
rect psd [expr {$slices_x1 + 0.2}] [expr {$y_vss - 0.3}] [expr {$slices_x2 + 0.5}] [expr {$y_vss + 0.3}]
rect psc [expr {$slices_x1 + 0.3}] [expr {$y_vss - 0.15}] [expr {$slices_x2 + 0.4}] [expr {$y_vss + 0.15}]

# link the array vdd to the switch rail
via 1 $link_x $y_vdd
rect metal2 [expr {$link_x - 0.15}] $y_vdd [expr {$link_x + 0.15}] [expr {$y_link + 0.15}]
rect metal2 [expr {$link_x - 0.15}] [expr {$y_link - 0.15}] [expr {$vdd_x1 + 0.75}] [expr {$y_link + 0.15}]
via 1 [expr {$vdd_x1 + 0.6}] $y_link

# Draw R_BL and turn it so that both ends face the switches. The generator
# stops the last stripe 0.13 um short of its head, so the cell is flattened
# and the gap filled with poly. The offsets of the gap and of the ends hold
# for w 0.5 and four stripes at any l.
puts "drawing R_BL"
set res_x [expr {$link_x + 2.9}]
set res_y [expr {$y_vss - 0.5}]
box 40um 0 40um 0
magic::gencell sg13g2::rppd XRBL w $res_w l $res_l nx $res_stripes snake 1 bar 0 doports 0
select cell XRBL
set res_box [box values]
flatten -doinplace XRBL
lassign $res_box x0 y0 x1 y1
rect poly [expr {$x0 + 3.96}] [expr {$y0 + 1.32}] [expr {$x0 + 4.46}] [expr {$y0 + 1.45}]
box ${x0}um ${y0}um ${x1}um ${y1}um
select area
clockwise 90
move to ${res_x}um ${res_y}um
select clear
set end_x [expr {$res_x + 1.17}]
set end_bl [expr {$res_y + 4.21}]
set end_vth [expr {$res_y + 1.27}]

# connect the ends to the bl and vth rails
rect metal2 [expr {$end_x - 0.15}] $end_bl [expr {$end_x + 0.15}] [expr {$y_bl + 0.15}]
via 2 $end_x $y_bl
rect metal2 [expr {$end_x - 1.05}] [expr {$end_vth - 0.15}] $end_x [expr {$end_vth + 0.15}]
rect metal2 [expr {$end_x - 1.05}] [expr {$end_vth - 0.15}] [expr {$end_x - 0.75}] [expr {$y_vth + 0.15}]
via 2 [expr {$end_x - 0.9}] $y_vth

# run vss into the guard ring of R_BL
rect metal1 $slices_x1 [expr {$y_vss - 0.25}] [expr {$res_x + 0.58}] [expr {$y_vss + 0.25}]

# label the ports in the schematic's order
pin vdd metal1 $vdd_x1 [expr {$top_y - 2.0}] $vdd_x2 [expr {$top_y - 1.0}]
pin vss metal1 $slices_x1 [expr {$y_vss - 0.25}] [expr {$slices_x1 + 0.5}] [expr {$y_vss + 0.25}]
pin vth metal3 [expr {$slices_x1 + 0.2}] [expr {$y_vth - 0.15}] [expr {$end_x - 0.75}] [expr {$y_vth + 0.15}]
pin bl metal3 [expr {$slices_x1 + 0.2}] [expr {$y_bl - 0.15}] [expr {$end_x + 0.15}] [expr {$y_bl + 0.15}]
foreach bit {0 1 2 3} {
    pin code$bit metal2 [expr {$code_x($bit) - 0.15}] [expr {$y_vss - 0.6}] [expr {$code_x($bit) + 0.15}] [expr {$y_vss - 0.3}]
}
pin pbias metal2 -0.15 [expr {$top_y + 0.7}] 0.15 [expr {$top_y + 1.0}]

puts "writing ../trim_dac.gds"
gds write ../trim_dac.gds

# Add EXTBlock over R_BL, which this Magic does not write for rppd, and pSD
# under it to fill the notch that Magic leaves between the two heads.
exec klayout -b -r [file join [file dirname [info script]] resistor_marks.py] -rd gds=../trim_dac.gds -rd kind=rppd

quit -noprompt
