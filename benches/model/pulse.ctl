* pulse figures of the amplifier run, from the vector amp and the hits of hits.inc
* rest level before the first hit
meas tran baseline avg amp from=0.05u to=0.095u
let baseline_mv = baseline*1e3

* peak, rise and fall of the 350 e- and 2000 e- hits, just below the thresholds at codes 0 and 15
* The peak is searched over 250 ns only, before the next step of the run.
foreach hit 350 2000
  if $hit = 350
    set start = 0.1u
  else
    set start = 1.2u
  end
  let stop = $start + 0.25u
  meas tran top max amp from=$start to=$&stop
  let peak{$hit}_mv = (top - baseline)*1e3
  let level10 = baseline + 0.1*(top - baseline)
  let level90 = baseline + 0.9*(top - baseline)
  let level50 = baseline + 0.5*(top - baseline)
  meas tran t10 when amp=$&level10 rise=1 from=$start
  meas tran t90 when amp=$&level90 rise=1 from=$start
  meas tran t50 when amp=$&level50 fall=1 from=$start
  let rise{$hit}_ns = (t90 - t10)*1e9
  let fall{$hit}_ns = (t50 - $start)*1e9
  print peak{$hit}_mv rise{$hit}_ns fall{$hit}_ns
end

* return of the large hit from 120 mV to 60 mV above the baseline
let level120 = baseline + 0.12
let level60 = baseline + 0.06
meas tran t120 when amp=$&level120 fall=1 from=1.5u
meas tran t60 when amp=$&level60 fall=1 from=1.5u
let return_ns = (t60 - t120)*1e9
print baseline_mv return_ns
