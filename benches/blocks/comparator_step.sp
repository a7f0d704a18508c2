* comparator trip points, delay and pulse sensitivity
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 baseline={vdd-0.6+0.017}
.param low=-0.02 high=0.02 start=2u edge=40u flat=10n stop=84u
.temp 27

* supplies
vdd vdd 0 {vdd}
vddbench vddbench 0 {vdd}
vss vss 0 0

* pbias from a bench diode
xbias pbias pbias vddbench vddbench sg13_lv_pmos w=2u l=2u
ibias pbias vss 1u

* baseline through the DAC resistor, signal through 1 kOhm
vinn innsource vss {baseline}
rinn innsource inn 40k
vinp inpsource vss pwl(0 {baseline+low} {start} {baseline+low} {start+edge} {baseline+high}
+ {start+edge+flat} {baseline+high} {start+2*edge+flat} {baseline+low} {stop} {baseline+low})
rinp inpsource inp 1k

xcmp vdd vss inp inn out pbias comparator

* counter flip-flop clocked by out
xff q qn out d rb vddbench vss sg13g2_dfrbp_1
vd d vss {vdd}
vrb rb vss {vdd}

.control
set num_threads=1
save inp inn out vdd vdd#branch

* trip points on a 1 mV/us triangle
echo running the triangle
tran 10n 84u
let vhalf = v(vdd)[0]/2
let tup = -1
let tdown = -1
meas tran tup when v(out)=vhalf rise=1
meas tran tdown when v(out)=vhalf fall=1
if tup < 0 or tdown < 0
  echo error: out does not switch on the triangle
  quit 1
end
let difference = v(inp)-v(inn)
meas tran trip_rise find difference at=tup
meas tran trip_fall find difference at=tdown
let trip_rise_mv = trip_rise*1000
let trip_fall_mv = trip_fall*1000
let hysteresis_mv = (trip_rise-trip_fall)*1000
print trip_rise_mv trip_fall_mv hysteresis_mv
set trip = $&trip_rise

* estimate offset from areas and gm at the trip point
alterparam low = $trip
alterparam high = $trip
reset
op
let gm_pair = @n.xcmp.xm1.nsg13_lv_pmos[gm]
let gm_load = @n.xcmp.xm3.nsg13_lv_nmos[gm]
let area_pair = @n.xcmp.xm1.nsg13_lv_pmos[w]*@n.xcmp.xm1.nsg13_lv_pmos[l]*1e12
let area_load = @n.xcmp.xm3.nsg13_lv_nmos[w]*@n.xcmp.xm3.nsg13_lv_nmos[l]*1e12
let offset_pair_mv = sqrt(2)*2.2/sqrt(area_pair)
let offset_load_mv = sqrt(2)*3.9/sqrt(area_load)*gm_load/gm_pair
let offset_estimate_mv = sqrt(offset_pair_mv^2 + offset_load_mv^2)
print offset_pair_mv offset_load_mv offset_estimate_mv

* step from 10 mV below the rising trip to the overdrive
alterparam start = 0.3u
alterparam edge = 1n
alterparam flat = 1u
alterparam stop = 1.7u
let level = $trip - 0.01
alterparam low = $&level
foreach overdrive 10 5
  echo running the $overdrive mV step
  let level = $trip + $overdrive*1e-3
  alterparam high = $&level
  reset
  tran 0.5n 1.7u
  let vhalf = v(vdd)[0]/2
  let tout = -1
  meas tran tout when v(out)=vhalf rise=1
  if tout < 0
    echo error: no output edge at $overdrive mV overdrive
    quit 1
  end
  let delay_ns_{$overdrive}mv = (tout - 0.3005u)*1e9
  print delay_ns_{$overdrive}mv
end

* levels and supply current from the last step
meas tran ilow avg vdd#branch from=0.1u to=0.3u
meas tran ihigh avg vdd#branch from=0.8u to=1.3u
meas tran outlow avg v(out) from=0.1u to=0.3u
meas tran outhigh avg v(out) from=0.8u to=1.3u
let supply_idle_ua = -ilow*1e6
let supply_firing_ua = -ihigh*1e6
let out_low_v = outlow
let out_high_v = outhigh
print supply_idle_ua supply_firing_ua out_low_v out_high_v

* smallest pulse that fires, by bisection on the overdrive
alterparam stop = 0.8u
foreach width 10 30
  echo running the $width ns pulses
  let flatness = $width*1e-9 - 1e-9
  alterparam flat = $&flatness
  set lower = 0
  set upper = 0.08
  repeat 8
    let middle = ($lower + $upper)/2
    set middle = $&middle
    let level = $trip + $middle
    alterparam high = $&level
    reset
    tran 0.5n 0.8u
    let vhalf = v(vdd)[0]/2
    meas tran peak max v(out) from=0.3u to=0.8u
    if peak > vhalf
      set upper = $middle
    else
      set lower = $middle
    end
  end
  let pulse_mv_{$width}ns = $upper*1000
  let overdrive_time_mvns_{$width}ns = $upper*1000*$width
  print pulse_mv_{$width}ns overdrive_time_mvns_{$width}ns
end

* recovery after a 300 mV hit of 200 ns
echo running the large hit
let level = $trip - 0.01 + 0.3
alterparam high = $&level
alterparam flat = 200n
alterparam stop = 1.2u
reset
tran 0.5n 1.2u
let vhalf = v(vdd)[0]/2
let tfall = -1
meas tran tfall when v(out)=vhalf fall=1
if tfall < 0
  echo error: out does not return after the large hit
  quit 1
end
let recovery_ns = (tfall - 0.5015u)*1e9
print recovery_ns
.endc
.end
