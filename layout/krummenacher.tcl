# krummenacher layout

# device sizes (um)
set pair_w 1;    set pair_l 6
set tail_w 1;    set tail_l 10
set top_w 8;     set top_l 1.6
set stack_w 0.5; set stack_l 40
set cf_side 18.2

# placement (um): stack rows, mirror and diode tops, PMOS pair row, tail row
set xs 20.6
set y_row 1.5
set row_pitch 1.6
set xa 5.6
set xb 16.9
set yt 14.85
set yp 20.8
set yk 23.2
set y_bar 19.4
set y_vdd 25.0
set pair_pitch 7.2

drc off
units microns
load krummenacher

source [file join [file dirname [info script]] draw.tcl]

# place a kit device with its centre at x y
proc device {name type w l x y} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 \
        topc 1 botc 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bbox [box values]
    set dx [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set dy [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    move to [expr {[lindex $bbox 0] + $dx}]um [expr {[lindex $bbox 1] + $dy}]um
    select clear
}

# via stack centred at x y, from metal `from` up to metal `to` (1 to 5)
proc vias {x y from to} {
    for {set m $from} {$m <= $to} {incr m} {
        set half [expr {$m == 1 ? 0.16 : 0.2}]
        rect metal$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# M1 link beside a stack terminal column
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal2 path from x1 y1 along, then up to x2 y2, with a via at each end
proc jumper {x1 y1 x2 y2} {
    vias $x1 $y1 1 2
    vias $x2 $y2 1 2
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y1 - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y1 + 0.15}]
    rect metal2 [expr {$x2 - 0.15}] [expr {min($y1, $y2)}] [expr {$x2 + 0.15}] [expr {max($y1, $y2)}]
}

# NMOS stacks as one column of rows, paired per level in the order BA AB BA
set stack {Mdiode3 Mmir3 Mmir2 Mdiode2 Mdiode1 Mmir1}
set y $y_row
foreach name $stack {
    device $name sg13_lv_nmos $stack_w $stack_l $xs $y
    set row($name) $y
    set y [expr {$y + $row_pitch}]
}
device Mmirt   sg13_lv_nmos $top_w $top_l [expr {$xa + 4.2}] $yt
device Mdiodet sg13_lv_nmos $top_w $top_l [expr {$xb + 4.2}] $yt

# PMOS pair between dummies, tail above
set xr [expr {$xa + 6.4}]
set xo [expr {$xr + $pair_pitch}]
set xd1 [expr {$xr - $pair_pitch}]
set xd2 [expr {$xo + $pair_pitch}]
set xk [expr {$xo + 1.59}]
device Mdummy1 sg13_lv_pmos $pair_w $pair_l $xd1 $yp
device Mref    sg13_lv_pmos $pair_w $pair_l $xr $yp
device Mout    sg13_lv_pmos $pair_w $pair_l $xo $yp
device Mdummy2 sg13_lv_pmos $pair_w $pair_l $xd2 $yp
device Mtail   sg13_lv_pmos $tail_w $tail_l $xk $yk

# C_F over the far end of the stack, clear of the tops, bottom plate on vss
set xc 32.0
set half_cf [expr {$cf_side / 2.0 + 0.6}]
set yc $half_cf
box [expr {$xc - $half_cf}]um [expr {$yc - $half_cf}]um [expr {$xc - $half_cf}]um [expr {$yc - $half_cf}]um
magic::gencell sg13g2::cap_cmim CF w $cf_side l $cf_side doports 0

# wire the stacks: vss and adjacent links on M1, skips on M2
set x_left [expr {$xs - $stack_l / 2.0 - 0.31}]
set x_right [expr {$xs + $stack_l / 2.0 + 0.31}]
strip $x_right 0.3 [expr {$row(Mmir3) + 0.18}]
strip $x_left [expr {$row(Mmir3) - 0.18}] [expr {$row(Mmir2) + 0.18}]
strip $x_right [expr {$row(Mdiode2) - 0.18}] [expr {$row(Mdiode1) + 0.18}]
jumper $x_left $row(Mdiode3) $x_left $row(Mdiode2)
jumper $x_right $row(Mmir2) $x_right $row(Mmir1)

# run the stack tops to the sources of Mdiodet and Mmirt
set y_source [expr {$yt - 3.0}]
jumper $x_left $row(Mdiode1) [expr {$xb + 5.19}] $y_source
jumper $x_left $row(Mmir1) [expr {$xa + 5.19}] $y_source

# join every gate, up the centre and into both tops
foreach name [lrange $stack 0 end-1] {
    set y $row($name)
    rect metal1 [expr {$xs - 0.15}] [expr {$y + 0.4}] [expr {$xs + 0.15}] [expr {$y + $row_pitch - 0.4}]
}
foreach x [list $xa $xb] {
    rect metal1 [expr {$x + 4.0}] [expr {$row(Mmir1) + 0.5}] [expr {$x + 4.3}] [expr {$yt - 4.2}]
    rect metal1 [expr {$x + 4.0}] [expr {$yt + 4.2}] [expr {$x + 4.3}] [expr {$y_bar + 0.3}]
}

# mirror: diode drain to its gate, bar to Mout drain
rect metal1 [expr {$xb + 3.08}] [expr {$yt + 3.65}] [expr {$xb + 3.7}] [expr {$yt + 4.3}]
rect metal1 [expr {$xa + 4.0}] $y_bar 31.16 [expr {$y_bar + 0.3}]
rect metal1 [expr {$xo + 3.18}] $y_bar [expr {$xo + 3.44}] [expr {$yp + 0.2}]

# Place the top plate's via stack above C_F, so that its Metal5 clears the bottom plate.
set y_plate [expr {$y_bar + 1.0}]
rect metal1 30.84 $y_bar 31.16 $y_plate
vias 31.0 $y_plate 1 5
rect via5 30.69 [expr {$y_plate - 0.31}] 31.31 [expr {$y_plate + 0.31}]
rect metal5 30.6 [expr {$y_plate - 0.4}] 31.4 [expr {$y_plate + 0.4}]
rect metal6 30.18 [expr {2 * $half_cf - 1.5}] 31.82 [expr {$y_plate + 0.82}]

# in: Mmirt drain up to Mref drain
set x_in [expr {$xa + 3.21}]
set y_drain [expr {$yt + 3.45}]
vias $x_in $y_drain 1 2
vias $x_in $yp 1 2
rect metal2 [expr {$x_in - 0.15}] $y_drain [expr {$x_in + 0.15}] $yp

# tail: pair sources to Mtail drain
rect metal1 [expr {$xr + 3.06}] [expr {$yp - 0.43}] [expr {$xo - 3.06}] [expr {$yp + 0.43}]
rect metal1 [expr {$xr + 3.2}] $yp [expr {$xr + 3.58}] $yk

# dummies and tail source to vdd
foreach x [list $xd1 $xd2] {
    rect metal1 [expr {$x - 3.32}] [expr {$yp - 0.8}] [expr {$x + 3.32}] [expr {$yp + 0.8}]
}
rect metal1 [expr {$xd1 - 3.32}] $yp [expr {$xd1 - 2.7}] $y_vdd
rect metal1 [expr {$xd2 + 2.7}] $yp [expr {$xd2 + 3.32}] $y_vdd
rect metal1 [expr {$xk + 5.18}] $yk [expr {$xk + 5.44}] $y_vdd

# nwell and its tap
rect nwell 1.0 [expr {$y_vdd - 5.3}] 30.2 [expr {$y_vdd + 0.6}]
rect nsd 1.5 [expr {$y_vdd - 0.3}] 29.7 [expr {$y_vdd + 0.3}]
rect nsc 1.6 [expr {$y_vdd - 0.2}] 29.6 [expr {$y_vdd + 0.2}]
rect metal1 1.48 [expr {$y_vdd - 0.25}] 29.72 [expr {$y_vdd + 0.25}]

# substrate tap along the stack, vss up into the bottom plate
rect psd 0.1 0.05 [expr {$x_right - 0.1}] 0.6
rect psc 0.2 0.15 [expr {$x_right - 0.2}] 0.5
rect metal1 0.0 0.05 [expr {$x_right + 0.13}] 0.55
vias $xc 0.4 1 5

# gates out on metal2
set y_gate [expr {$yp + 0.72}]
set y_top [expr {$y_vdd + 1.0}]
foreach {x y} [list $xr $y_gate $xo $y_gate [expr {$xk + 3.0}] [expr {$yk + 0.72}]] {
    vias $x $y 1 2
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_top
}

# ports
pin vdd metal1 2.0 $y_vdd 2.0 $y_vdd
pin vss metal1 0.3 0.3 0.3 0.3
pin in metal2 $x_in [expr {$y_drain + 0.7}] $x_in [expr {$y_drain + 0.7}]
pin amp_out metal2 $xo [expr {$y_top - 0.2}] $xo [expr {$y_top - 0.2}]
pin vref metal2 $xr [expr {$y_top - 0.2}] $xr [expr {$y_top - 0.2}]
pin pkrum metal2 [expr {$xk + 3.0}] [expr {$y_top - 0.2}] [expr {$xk + 3.0}] [expr {$y_top - 0.2}]

gds write ../krummenacher.gds
quit -noprompt
