# csa layout

# Device sizes (w is per finger)
set size(Min)     {pmos 10   0.35 2}
set size(Mcas)    {pmos 4    0.35 1}
set size(Mcasdec) {pmos 5    5    1}
set size(Mcasp)   {pmos 1    10   1}
set size(Mdiode)  {nmos 0.5  10   1}
set size(Mload)   {nmos 1    10   3}
set size(Mdiodet) {nmos 4    2    1}
set size(Mloadt)  {nmos 8    2    3}
set size(Mcasn)   {nmos 0.25 10   1}
set size(Mibndec) {nmos 10   10   1}
set cf 2.5

# Row heights, as the bottom edge of active, and the pitch of the stacked Mload fingers
set row_n1 1.6
set pitch_n1 2.2

drc off
units microns
snap internal
load csa

source [file join [file dirname [info script]] draw.tcl]

# Place a device with its active's lower left corner at x, y, or one finger of it with part.
# Gates are contacted at the bottom only, on Metal1, so that Metal2 can cross the gate row.
proc device {name x y {part ""}} {
    global size geometry
    if {$part eq ""} {
        lassign $size($name) type w l nf
    } else {
        lassign $size($part) type w l
        set nf 1
    }
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
    set origin_x [expr {$x + $half}]
    set origin_y [expr {$y + $w / 2.0 - 0.095}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf topc 0 botc 1 viagate 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box $origin_x $origin_y $origin_x $origin_y
    getcell $def child 0 0 parent $origin_x $origin_y
    identify $name
    select clear
    set geometry($name) [list $origin_x $pitch $nf $y [expr {$y + $w}]]
    return [expr {$x + 2 * $half}]
}

# Source or drain stripe k of a device, counted from the left
proc stripe {name k} {
    global geometry
    lassign $geometry($name) origin_x pitch nf
    return [expr {$origin_x + ($k - $nf / 2.0) * $pitch}]
}

# Metal1 bar over the bottom gate contacts
proc gate_bar {y x0 x1} {
    rect metal1 $x0 [expr {$y - 0.30}] $x1 [expr {$y - 0.14}]
}

# Place the bottom NMOS rows: Mcasn and Mdiode beside a stack of single Mload fingers
set column_b [expr {[device Mdiode 1.0 [expr {$row_n1 + $pitch_n1}]] + 0.72}]

# Raise Mcasn by 50 nm, so that its gate contact overlaps the bar and keeps M1.b to its drain and source
device Mcasn 1.0 [expr {$row_n1 + 0.05}]
set fingers [lindex $size(Mload) 3]
set loads {}
for {set i 1} {$i <= $fingers} {incr i} {
    device Mload_$i $column_b [expr {$row_n1 + ($i - 1) * $pitch_n1}] Mload
    lappend loads Mload_$i
}
set top_load [lindex $loads end]

# Place the upper NMOS row
set y_mid [expr {[top $top_load] + 0.7}]
set row_n2 [expr {$y_mid + 0.9}]
set x [device Mdiodet 1.0 $row_n2]
set x [device Mloadt [expr {$x + 0.8}] $row_n2]
device Mibndec [expr {$x + 0.66}] $row_n2

# Place the PMOS row, cascode drain in line with the load drain
set rail_n2 [expr {[top Mibndec] + 0.8}]
set y_out [expr {$rail_n2 + 1.15}]
set row_p [expr {$y_out + 1.45}]
device Min 0.81 $row_p
device Mcas [expr {[stripe Mloadt 0] - 0.15}] $row_p
set x [device Mcasdec [expr {[stripe Mcas 1] + 0.92}] $row_p]
device Mcasp [expr {$x + 0.62}] $row_p

set x_vcasc [expr {[stripe Mibndec 1] + 0.77}]
set right [expr {$x_vcasc + 1.0}]
set rail_p [expr {[top Min] + 1.3}]

# Tie the substrate and the well
tie psd psc 0.3 0 $right 0.5
tie psd psc 0.3 $rail_n2 $right [expr {$rail_n2 + 0.5}]
rect metal1 [expr {$right - 0.5}] 0 $right [expr {$rail_n2 + 0.5}]
rect nwell 0.4 [expr {$row_p - 0.8}] [expr {[stripe Mcasp 1] + 0.8}] [expr {$rail_p + 1.0}]
tie nsd nsc 0.8 $rail_p [expr {[stripe Mcasp 1] + 0.4}] [expr {$rail_p + 0.5}]

# Lengthen the Metal1 of the narrow Mcasn to its minimum area.
# Its contacts sit 30 nm further out than on wider devices.
foreach {k shift} {0 -0.03 1 0.03} {
    set x [expr {[stripe Mcasn $k] + $shift}]
    rect metal1 [expr {$x - 0.15}] [expr {[bottom Mcasn] + 0.02}] [expr {$x + 0.15}] [expr {[bottom Mcasn] + 0.6}]
}

# Connect vss
set y_vss1 0.25
set y_vss2 [expr {$rail_n2 + 0.25}]
foreach {name k} [list Mdiode 1 $top_load 1] {
    extend $name $k $y_vss1
    via via1 [stripe $name $k] $y_vss1
}
foreach {name k} {Mibndec 0 Mibndec 1} {
    extend $name $k $y_vss2
    via via1 [stripe $name $k] $y_vss2
}

# Connect vdd
set y_vdd [expr {$rail_p + 0.25}]
foreach {name k} {Min 1 Mcasdec 0 Mcasdec 1 Mcasp 1} {
    extend $name $k $y_vdd
    via via1 [stripe $name $k] $y_vdd
}

# Connect ibn: every gate row, joined at the left edge, and the diode's drain
foreach name [concat $loads Mibndec] {
    gate_bar [bottom $name] 0.3 [expr {[stripe $name 1] - 0.2}]
}
rect metal1 0.3 [expr {$row_n1 - 0.30}] 0.6 [expr {$row_n2 - 0.14}]
set x [stripe Mdiodet 0]
rect metal1 [expr {$x - 0.15}] [expr {$row_n2 - 0.30}] [expr {$x + 0.15}] [expr {$row_n2 + 0.2}]

# Connect xdiode and xload between the NMOS rows
rect metal3 [expr {[stripe Mdiode 0] - 0.19}] [expr {$y_mid - 0.15}] [expr {[stripe Mdiodet 1] + 0.19}] [expr {$y_mid + 0.15}]
rect metal3 [expr {[stripe Mloadt 1] - 0.19}] [expr {$y_mid - 0.15}] [expr {[stripe Mload_1 0] + 0.19}] [expr {$y_mid + 0.15}]
foreach {name k} {Mdiode 0 Mdiodet 1 Mload_1 0 Mloadt 1 Mloadt 3} {
    extend $name $k $y_mid
    via via2 [stripe $name $k] $y_mid
}

# Connect vcasc: Mcasn's drain under the rows, up the right edge to the PMOS gate row and the bias diode
set y_vcasc 0.85
rect metal3 [expr {[stripe Mcasn 0] - 0.19}] [expr {$y_vcasc - 0.15}] [expr {$x_vcasc + 0.19}] [expr {$y_vcasc + 0.15}]
extend Mcasn 0 $y_vcasc
via via2 [stripe Mcasn 0] $y_vcasc
via via2 $x_vcasc $y_vcasc
rect metal2 [expr {$x_vcasc - 0.1}] $y_vcasc [expr {$x_vcasc + 0.1}] [expr {$row_p - 0.22}]
via via1 $x_vcasc [expr {$row_p - 0.22}]
gate_bar $row_p [expr {[stripe Mcas 0] + 0.2}] [expr {$x_vcasc + 0.19}]
set x [stripe Mcasp 0]
rect metal1 [expr {$x - 0.15}] [expr {$row_p - 0.30}] [expr {$x + 0.15}] [expr {$row_p + 0.2}]

# Connect in at the left edge
gate_bar $row_p 0.2 [expr {[stripe Min 2] - 0.2}]

# Connect x above the PMOS row
set y_x [expr {[top Min] + 0.6}]
rect metal3 [expr {[stripe Min 0] - 0.19}] [expr {$y_x - 0.15}] [expr {[stripe Mcas 1] + 0.19}] [expr {$y_x + 0.15}]
foreach {name k} {Min 0 Min 2 Mcas 1} {
    extend $name $k $y_x
    via via2 [stripe $name $k] $y_x
}

# Connect amp_out: load drains up to the cascode drain, then up to Cf
set x [stripe Mloadt 0]
rect metal2 [expr {$x - 0.1}] [expr {[top Mloadt] - 0.1}] [expr {$x + 0.1}] [expr {[bottom Mcas] + 0.1}]
set x_up [expr {$x - 1.35}]
rect metal3 [expr {$x_up - 0.19}] [expr {$y_out - 0.15}] [expr {[stripe Mloadt 2] + 0.19}] [expr {$y_out + 0.15}]
foreach k {0 2} {
    extend Mloadt $k $y_out
    via via2 [stripe Mloadt $k] $y_out
}

# Place Cf above the cascode, its bottom plate reached by a Metal5 tab
set cf_x [expr {$x + 0.2}]
set cf_y [expr {[top Mcas] + 3.6}]
box [expr {$cf_x - 1.85}] [expr {$cf_y - 1.85}] [expr {$cf_x - 1.85}] [expr {$cf_y - 1.85}]
magic::gencell sg13g2::cap_cmim Cf w $cf l $cf
select clear
set y_tab [expr {$cf_y - 2.9}]
rect metal5 [expr {$x_up - 0.4}] [expr {$y_tab - 0.3}] [expr {$x_up + 0.4}] [expr {$cf_y - 1.5}]
rect metal4 [expr {$x_up - 0.2}] $y_out [expr {$x_up + 0.2}] $y_tab
via via3 $x_up $y_out
via via4 $x_up $y_tab

# Label the ports in schematic order
pin vdd metal1 0.8 $rail_p 2.0 [expr {$rail_p + 0.5}]
pin vss metal1 0.3 0 1.5 0.5
pin in metal1 0.2 [expr {$row_p - 0.30}] 0.6 [expr {$row_p - 0.14}]
pin fb metal6 [expr {$cf_x - 0.5}] [expr {$cf_y - 0.5}] [expr {$cf_x + 0.5}] [expr {$cf_y + 0.5}]
pin amp_out metal3 [expr {$x_up - 0.19}] [expr {$y_out - 0.15}] [expr {$x_up + 0.19}] [expr {$y_out + 0.15}]
pin ibn metal1 0.3 [expr {$row_n1 + 0.2}] 0.6 [expr {$row_n1 + 0.6}]

gds write ../csa.gds
quit -noprompt
