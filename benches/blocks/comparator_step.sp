* comparator trip points, delay, pulse sensitivity and offset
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
xcmpbias pcmp pcmp vddbench vddbench sg13_lv_pmos w=20u l=1u ng=2
icmpbias pcmp vss 1u

* baseline through the DAC resistor, signal through 1 kOhm
vinn innsource vss {baseline}
rinn innsource inn 40k
vinp inpsource vss pwl(0 {baseline+low} {start} {baseline+low} {start+edge} {baseline+high}
+ {start+edge+flat} {baseline+high} {start+2*edge+flat} {baseline+low} {stop} {baseline+low})
rinp inpsource inp 1k

xcmp vdd vss inp inn out pbias pcmp comparator

* counter flip-flop clocked by out
xff q qn out d rb vddbench vss sg13g2_dfrbp_1
vd d vss {vdd}
vrb rb vss {vdd}

.control
set num_threads=1
save inp inn inpsource innsource out vdd vdd#branch

* trip points on a 1 mV/us triangle
echo running the triangle
tran 10n 84u
let vhalf = v(vdd)[0]/2
let tup = -1
let tdown = -1
meas tran tup when v(out)=vhalf rise=1
meas tran tdown when v(out)=vhalf fall=1
if tup lt 0 or tdown lt 0
  echo error: out does not switch on the triangle
  quit 1
end
* Take the trip from the sources, because the output edge kicks inn through
* the 40 kOhm DAC resistor.
let difference = v(inpsource)-v(innsource)
meas tran trip_rise find difference at=tup
meas tran trip_fall find difference at=tdown
let trip_rise_mv = trip_rise*1000
let trip_fall_mv = trip_fall*1000
let hysteresis_mv = (trip_rise-trip_fall)*1000
print trip_rise_mv trip_fall_mv hysteresis_mv
set trip = $&trip_rise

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
  tran 0.2n 1.7u
  let vhalf = v(vdd)[0]/2
  let tout = -1
  meas tran tout when v(out)=vhalf rise=1
  if tout lt 0
    echo error: no output edge at $overdrive mV overdrive
    quit 1
  end
  let delay_ns_{$overdrive}mv = (tout - 0.3005u)*1e9
  print delay_ns_{$overdrive}mv
end

* supply current and levels from the last step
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
  set upper = 0.04
  repeat 9
    let middle = ($lower + $upper)/2
    set middle = $&middle
    let level = $trip + $middle
    alterparam high = $&level
    reset
    tran 0.2n 0.8u
    let vhalf = v(vdd)[0]/2
    meas tran peak max v(out) from=0.3u to=0.8u
    if peak gt vhalf
      set upper = $middle
    else
      set lower = $middle
    end
  end
  let pulse_mv_{$width}ns = $upper*1000
  let pulse_height_mv_{$width}ns = $upper*1000 + 10
  let overdrive_time_mvns_{$width}ns = $upper*1000*$width
  print pulse_mv_{$width}ns pulse_height_mv_{$width}ns overdrive_time_mvns_{$width}ns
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
if tfall lt 0
  echo error: out does not return after the large hit
  quit 1
end
let recovery_ns = (tfall - 0.5015u)*1e9
print recovery_ns

* rising trip of the nominal circuit by a slow DC sweep
echo running the nominal DC sweep
let sweep_start = mean(v(innsource)) - 0.015
let sweep_stop = mean(v(innsource)) + 0.015
set sweep_start = $&sweep_start
set sweep_stop = $&sweep_stop
dc vinp $sweep_start $sweep_stop 50u
let vhalf = mean(v(vdd))/2
meas dc trip_dc when v(out)=vhalf rise=1
let trip_dc = trip_dc - mean(v(innsource))
set trip_dc = $&trip_dc

* offset from twenty kit mismatch draws at typical
* The draws run on a second circuit written out here, because the kit's
* mismatch sections replace the device subcircuits of the nominal one
* (circbyline would lowercase the library file names).
echo running twenty mismatch draws at typical
echo * comparator with mismatch > mismatch.cir
echo .lib cornerMOSlv.lib mos_tt_mismatch >> mismatch.cir
echo .lib cornerRES.lib res_typ_mismatch >> mismatch.cir
echo .lib cornerCAP.lib cap_typ >> mismatch.cir
echo .include ../../build/netlist/comparator.spice >> mismatch.cir
echo .temp 27 >> mismatch.cir
echo vdd vdd 0 1.2 >> mismatch.cir
echo vddbench vddbench 0 1.2 >> mismatch.cir
echo vss vss 0 0 >> mismatch.cir
echo xbias pbias pbias vddbench vddbench sg13_lv_pmos w=2u l=2u >> mismatch.cir
echo ibias pbias vss 1u >> mismatch.cir
echo vinn inn vss 0.617 >> mismatch.cir
echo vinp inp vss 0.617 >> mismatch.cir
echo xcmp vdd vss inp inn out pbias pcmp comparator >> mismatch.cir
echo .end >> mismatch.cir
source mismatch.cir
set sum = 0
set squares = 0
foreach seed 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  setseed $seed
  reset
  dc vinp 0.597 0.637 50u
  let trip_draw = -1
  meas dc trip_draw when v(out)=0.6 rise=1
  if trip_draw lt 0
    echo error: out does not switch for seed $seed
    quit 1
  end
  let trip_draw_mv = (trip_draw - 0.617)*1000
  echo seed $seed trip $&trip_draw_mv mV
  let sum = $sum + trip_draw_mv
  let squares = $squares + trip_draw_mv^2
  set sum = $&sum
  set squares = $&squares
end
let trip_mean_mv = $sum/20
let trip_sigma_mv = sqrt(($squares - 20*trip_mean_mv^2)/19)
let trip_dc_mv = $trip_dc*1000
print trip_dc_mv trip_mean_mv trip_sigma_mv
.endc
.end
