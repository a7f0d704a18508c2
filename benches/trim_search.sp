* tilecount trim search: injected thresholds at codes 0 and 15 by bisection on vinj
* Included by tilecount/trim_search.py after the corner's models and the cells.
.include ../spice/tilecount.spice
.include fixture.inc

* channel and detector
xdut vdd 0 iref ikrum vref vth in inj vinj code0 code1 code2 code3 out tilecount
cdet in 0 250f

.param c3=0
.param target_e=1500
.csparam electrons_per_volt={cinj_nominal/electron}
.csparam target_electrons={target_e}

* supply and one strobe at 50 ns, right after the operating point
vsup vsup 0 {vdd}
vinj inj_s 0 pulse(0 {vdd} 50n 1n 1n 1u 2u 1)

.save v(out) v(vsup) v(xdut.amp_out)
.control
set num_threads=1
set electrons = "$&electrons_per_volt"
set target = "$&target_electrons"

* bisect the injection level at code 0, then at code 15, over 0 V to 0.2 V (0 e- to 3740 e-)
* The level is altered on its source, not as a parameter, to spare a reset at each step.
foreach code 0 15
  if $code = 15
    alterparam c0=1
    alterparam c1=1
    alterparam c2=1
    alterparam c3=1
    reset
  end
  set low = 0
  set high = 0.2
  repeat 8
    let middle = ($low + $high)/2
    set level = "$&middle"
    alter vvinj dc = $level
    tran 5n 0.4u

    * rerun a transient that stopped early with 1 ns steps, once
    let last = time[length(time)-1]
    if last lt 0.399u
      echo "retry: code $code level $level stopped early, rerun with 1 ns steps"
      tran 1n 0.4u
      let last = time[length(time)-1]
    end
    if last lt 0.399u
      echo "step_failed: code $code level $level"
    end

    meas tran top max v(out) from=50n to=0.4u
    meas tran baseline avg v(xdut.amp_out) from=10n to=45n
    let fired = top gt v(vsup)[0]/2
    if fired
      set high = $level
    else
      set low = $level
    end
    echo "step: code $code level $level fired $&fired baseline $&baseline"
  end
  let threshold = ($low + $high)/2*$electrons
  set threshold_$code = "$&threshold"
end

* code at which the threshold reaches the target, by linear interpolation
let threshold_code0_e = $threshold_0
let threshold_code15_e = $threshold_15
let target_code = 15*($target - threshold_code0_e)/(threshold_code15_e - threshold_code0_e)
print threshold_code0_e threshold_code15_e target_code
.endc
