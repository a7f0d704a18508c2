inject_switch charge per edge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/netlist/inject_switch.spice

.param supply=1.2
.param vinj_level=0.187
.temp 27

* tight charge tolerances, because the default ones leave about 7 e- of integration error per edge
.option reltol=1e-5 abstol=1e-16 chgtol=1e-18

* nominal Cinj from the kit area and edge terms, 1.36u square
.param cinj={cap_carea*1.36*1.36+40e-18*4*1.36}
vcinj cinjreadout 0 {cinj*1e15}

vsupply vdd 0 {supply}

* in held as a virtual ground
vin in 0 0.7

* vinj through 1k with 10 pF
vinjsource vinjsource 0 {vinj_level}
rvinj vinjsource vinj 1k
cvinj vinj 0 10p

* strobe through 100 ohm, rising at 20 ns, falling at 120 ns
vstrobe strobe 0 pulse(0 {supply} 20n 1n 1n 99n 1u)
rstrobe strobe inj 100

xinject vdd 0 inj vinj in inject_switch

.control
set num_threads=1
let q = 1.602176634e-19
let deadmin = 1
foreach level 0.187 0.08 0
  alterparam vinj_level = $level
  reset
  save cinjreadout vin#branch v(xinject.gate_vinj) v(xinject.gate_vss)
  tran 50p 220n

  * charge into in per edge, positive when electrons go in as for a hit
  meas tran qrise integ i(vin) from=15n to=115n
  meas tran qfall integ i(vin) from=115n to=215n
  let electrons_rise = -qrise/q
  let electrons_fall = -qfall/q
  let expected = v(cinjreadout)[0]*1e-15*$level/q
  let tag = $level*1000
  echo "charge_rise_e_vinj$&tag = $&electrons_rise"
  echo "charge_expected_e_vinj$&tag = $&expected"
  echo "charge_fall_e_vinj$&tag = $&electrons_fall"
  if expected > 0
    let error_pct = (electrons_rise/expected-1)*100
    echo "charge_error_pct_vinj$&tag = $&error_pct"
  end

  * dead time between the two switch gates at 0.3 V
  meas tran vinjoff when v(xinject.gate_vinj)=0.3 fall=1 from=15n to=115n
  meas tran vsson when v(xinject.gate_vss)=0.3 rise=1 from=15n to=115n
  meas tran vssoff when v(xinject.gate_vss)=0.3 fall=1 from=115n to=215n
  meas tran vinjon when v(xinject.gate_vinj)=0.3 rise=1 from=115n to=215n
  let deadrise = vsson-vinjoff
  let deadfall = vinjon-vssoff
  if deadrise < deadmin
    let deadmin = deadrise
  end
  if deadfall < deadmin
    let deadmin = deadfall
  end
end
let cinj_ff = v(cinjreadout)[0]
let dead_time_min_ns = deadmin*1e9
print cinj_ff dead_time_min_ns
.endc
.end
