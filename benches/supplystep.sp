tilecount supply step: smallest step of vdd with a 1 ns edge that gives a comparator pulse
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in 0 250f

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2
.param step=1m

* supply with one step at 0.5 us, and quiet strobe
vsup vsup 0 pwl(0 {vdd} 0.5u {vdd} 0.501u {vdd+step})
vinj inj_s 0 0

.control
set num_threads=1

* bisect the step size, upward and downward
foreach sign 1 -1
  set smallest = 0
  set largest = 20m
  repeat 8
    let middle = ($smallest + $largest)/2
    let signed = $sign*middle
    set middle = "$&middle"
    alterparam step = $&signed
    reset
    tran 1n 1.5u 0 10n
    let half = v(vsup)[0]/2
    meas tran peak max v(out) from=0.5u to=1.5u
    if peak gt half
      set largest = $middle
    else
      set smallest = $middle
    end
    echo "step: sign $sign size $middle peak $&peak"
  end
  let least_mv = $largest*1e3
  if $sign = 1
    echo "supply_step_up_mv = $&least_mv"
  else
    echo "supply_step_down_mv = $&least_mv"
  end
end
.endc
.end
