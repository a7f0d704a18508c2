* amplifier block run: operating point and hits
set num_threads=1
save amp_out vref vth
op
let rest_mv = (v(amp_out) - v(vref))*1e3
if abs(rest_mv) gt 10
  echo "retry: operating point with source stepping"
  option gminsteps=-1
  op
  let rest_mv = (v(amp_out) - v(vref))*1e3
end
print rest_mv
if abs(rest_mv) gt 10
  echo "error: no true operating point, amp_out lies $&rest_mv mV from vref"
end
tran 0.5n 11u 0 5n
let amp = v(amp_out) - v(vref)

* global threshold above vref
meas tran threshold avg v(vth) from=0.5u to=0.95u
meas tran reference avg v(vref) from=0.5u to=0.95u
let vth_mv = (threshold - reference)*1e3
print vth_mv
