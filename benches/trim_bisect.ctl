* trim search: bisection
.save v(out) v(vsup) v(vref) v(xdut.xcore.amp_out)
.control
set num_threads=1
set electrons = "$&electrons_per_volt"
set target = "$&target_electrons"
set steps = "$&steps_per_code"

* bisect the injection level at code 0, then at code 15, over 0 V to 0.2 V (0 e- to 3740 e-),
* 8 steps a code unless the script that runs this deck sets bisection_steps
* The level is altered on its source, not as a parameter, to spare a reset at each step.
* A step that still fails after its retries leaves the last figures standing, and the script that
* runs this deck fails the run. The operating point starts from the nodeset of trim_op.ctl.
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
  repeat $steps
    let middle = ($low + $high)/2
    set level = "$&middle"
    alter vvinj dc = $level

    * Run the step again when the transient stopped early, the operating point failed, or
    * amp_out before the strobe lies more than 10 mV from vref, which marks a false operating
    * point of the Krummenacher loop. Retries use 1 ns steps, up to three attempts in all.
    set attempt = 1
    set done = 0
    while $done = 0
      destroy all
      if $attempt = 1
        tran 5n 0.4u
      else
        tran 1n 0.4u
      end
      set done = 1
      strcmp noplot $curplot const
      if $noplot = 0
        set done = 0
        set cause = "no operating point"
      else
        let last = time[length(time)-1]
        meas tran baseline avg v(xdut.xcore.amp_out) from=10n to=45n
        meas tran reference avg v(vref) from=10n to=45n
        let offset = abs(baseline - reference)
        if last lt 0.399u
          set done = 0
          set cause = "stopped early"
        end
        if offset gt 10m
          set done = 0
          set cause = "false operating point"
        end
      end
      if $done = 0
        if $attempt ge 3
          echo "step_failed: code $code level $level $cause"
          set done = 1
        else
          echo "retry: code $code level $level $cause"
          let next = $attempt + 1
          set attempt = "$&next"
        end
      end
    end

    meas tran top max v(out) from=50n to=0.4u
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
* A channel whose threshold does not move with the code has no target code.
print threshold_code0_e threshold_code15_e
if threshold_code15_e = threshold_code0_e
  echo "target_code = nan"
else
  let target_code = 15*($target - threshold_code0_e)/(threshold_code15_e - threshold_code0_e)
  print target_code
end
.endc
