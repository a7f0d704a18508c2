* model thresholds: bisection on the charge at each code
* The script sets codes, steps, span (the charge range), knob (the parameter that sets the
* charge) and scale (knob per electron).
set num_threads=1
save out
foreach code $codes
  let bits = $code
  let bit = 0
  while bit < 4
    let value = floor(bits/2^bit) - 2*floor(bits/2^(bit+1))
    alterparam c$&bit = $&value
    let bit = bit + 1
  end
  set low = 0
  set high = $span
  repeat $steps
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let level = $middle*$scale
    alterparam $knob = $&level
    reset
    tran 1n 0.4u 0 2n
    meas tran top max v(out) from=50n to=0.4u
    let fired = top gt v(vdd)[0]/2
    if fired
      set high = $middle
    else
      set low = $middle
    end
    echo "step: code $code charge $middle fired $&fired"
  end
  let threshold = ($low + $high)/2
  echo "threshold_code{$code}_e = $&threshold"
end
