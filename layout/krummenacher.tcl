# krummenacher layout

# device sizes (um)
set pair_w 1;    set pair_l 6
set tail_w 1;    set tail_l 10
set top_w 8;     set top_l 1.6
set stack_w 0.5; set stack_l 10
set cf_side 25.8

# placement (um): mirror column, diode column, PMOS pair row, tail row
set xa 5.6
set xb 16.9
set y3 1.5
set y2 3.1
set y1 4.7
set yt 10.05
set yp 16.0
set yk 18.4
set pair_pitch 7.2

drc off
units microns
load krummenacher

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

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

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# NMOS mirror and diode columns, same orientation
device Mmir3   sg13_lv_nmos $stack_w $stack_l $xa $y3
device Mmir2   sg13_lv_nmos $stack_w $stack_l $xa $y2
device Mmir1   sg13_lv_nmos $stack_w $stack_l $xa $y1
device Mmirt   sg13_lv_nmos $top_w $top_l [expr {$xa + 4.2}] $yt
device Mdiode3 sg13_lv_nmos $stack_w $stack_l $xb $y3
device Mdiode2 sg13_lv_nmos $stack_w $stack_l $xb $y2
device Mdiode1 sg13_lv_nmos $stack_w $stack_l $xb $y1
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

# C_F to the right, bottom plate on vss
set xc 45.2
set yc 13.5
set half_cf [expr {$cf_side / 2.0 + 0.6}]
box [expr {$xc - $half_cf}]um [expr {$yc - $half_cf}]um [expr {$xc - $half_cf}]um [expr {$yc - $half_cf}]um
magic::gencell sg13g2::cap_cmim CF w $cf_side l $cf_side doports 0

# wire both NMOS columns alike: series links on alternate sides, gates joined
foreach x [list $xa $xb] {
    rect metal1 [expr {$x + 5.18}] [expr {$y1 - 0.18}] [expr {$x + 5.44}] [expr {$yt - 3.6}]
    rect metal1 [expr {$x - 5.44}] [expr {$y2 - 0.18}] [expr {$x - 5.18}] [expr {$y1 + 0.18}]
    rect metal1 [expr {$x + 5.18}] [expr {$y3 - 0.18}] [expr {$x + 5.44}] [expr {$y2 + 0.18}]
    rect metal1 [expr {$x - 5.44}] 0.3 [expr {$x - 5.18}] [expr {$y3 + 0.18}]
    rect metal1 [expr {$x - 0.15}] [expr {$y3 + 0.4}] [expr {$x + 0.15}] [expr {$y2 - 0.4}]
    rect metal1 [expr {$x - 0.15}] [expr {$y2 + 0.4}] [expr {$x + 0.15}] [expr {$y1 - 0.4}]
    rect metal1 [expr {$x + 4.0}] [expr {$y1 + 0.5}] [expr {$x + 4.3}] [expr {$yt - 4.2}]
    rect metal1 [expr {$x + 4.0}] [expr {$yt + 4.2}] [expr {$x + 4.3}] 14.9
}

# mirror: diode drain to its gate, bar to Mout drain and C_F
rect metal1 [expr {$xb + 3.08}] 13.7 [expr {$xb + 3.7}] 14.35
rect metal1 [expr {$xa + 4.0}] 14.6 31.16 14.9
rect metal1 [expr {$xo + 3.18}] 14.6 [expr {$xo + 3.44}] [expr {$yp + 0.2}]
vias 31.0 14.75 1 5
rect via5 30.69 14.44 31.31 15.06
rect metal5 30.6 14.35 31.4 15.15
rect metal6 30.18 13.93 [expr {$xc - 12.0}] 15.57

# in: Mmirt drain up to Mref drain
set x_in [expr {$xa + 3.21}]
vias $x_in 13.5 1 2
vias $x_in $yp 1 2
rect metal2 [expr {$x_in - 0.15}] 13.5 [expr {$x_in + 0.15}] $yp

# tail: pair sources to Mtail drain
rect metal1 [expr {$xr + 3.06}] [expr {$yp - 0.43}] [expr {$xo - 3.06}] [expr {$yp + 0.43}]
rect metal1 [expr {$xr + 3.2}] $yp [expr {$xr + 3.58}] $yk

# dummies and tail source to vdd
foreach x [list $xd1 $xd2] {
    rect metal1 [expr {$x - 3.32}] [expr {$yp - 0.8}] [expr {$x + 3.32}] [expr {$yp + 0.8}]
}
rect metal1 [expr {$xd1 - 3.32}] $yp [expr {$xd1 - 2.7}] 20.2
rect metal1 [expr {$xd2 + 2.7}] $yp [expr {$xd2 + 3.32}] 20.2
rect metal1 [expr {$xk + 5.18}] $yk [expr {$xk + 5.44}] 20.2

# nwell and its tap
rect nwell 1.0 14.9 30.2 20.8
rect nsd 1.5 19.9 29.7 20.5
rect nsc 1.6 20.0 29.6 20.4
rect metal1 1.48 19.95 29.72 20.45

# substrate tap and vss to the bottom plate
rect psd 0.1 0.05 22.6 0.6
rect psc 0.2 0.15 22.5 0.5
rect metal1 0.0 0.05 31.16 0.55
vias 31.0 0.4 1 5
rect metal5 30.6 0.0 [expr {$xc - 13.0}] 0.8

# gates out on metal2
set y_gate [expr {$yp + 0.72}]
set y_top 21.2
foreach {x y} [list $xr $y_gate $xo $y_gate [expr {$xk + 3.0}] [expr {$yk + 0.72}]] {
    vias $x $y 1 2
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y_top
}

# ports
pin vdd metal1 2.0 20.2
pin vss metal1 0.3 0.3
pin in metal2 $x_in 14.2
pin amp_out metal2 $xo 21.0
pin vref metal2 $xr 21.0
pin pkrum metal2 [expr {$xk + 3.0}] 21.0

gds write ../krummenacher.gds
quit -noprompt
