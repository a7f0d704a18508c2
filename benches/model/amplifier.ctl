* amplifier block run: hits from the operating point
* The transient's own operating point is checked at its first point, so no separate op is run.
* The run stops once the large hit has returned below 50 mV.
set num_threads=1
save above amp_out vref vth
stop when time > 1.6u when v(above) < 0.05
tran 0.5n 4u 0 5n
let rest_mv = (v(amp_out)[0] - v(vref)[0])*1e3
if abs(rest_mv) gt 10
  echo "retry: operating point with source stepping"
  option gminsteps=-1
  tran 0.5n 4u 0 5n
  let rest_mv = (v(amp_out)[0] - v(vref)[0])*1e3
end
print rest_mv
if abs(rest_mv) gt 10
  echo "error: no true operating point, amp_out lies $&rest_mv mV from vref"
end
delete all
let amp = v(amp_out) - v(vref)

* global threshold above vref
meas tran threshold avg v(vth) from=0.05u to=0.095u
meas tran reference avg v(vref) from=0.05u to=0.095u
let vth_mv = (threshold - reference)*1e3
print vth_mv
