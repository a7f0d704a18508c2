* comparator block run for the channel model
* bias_bank makes pbias, pcmp, vref and vth. inn sits on vth through R_BL as at code 0, and inp
* moves about vref through 1 kOhm as amp_out would.
.param low=0 high=0 start=0.3u

.include bias.inc

* the csa input diode on ibn_csa
xcsadiode ibn_csa ibn_csa 0 0 sg13_lv_nmos w=0.7u l=10u ng=1 m=1

* inputs
xrbl bl vth 0 rppd w=0.5e-6 l=27.0e-6 b=3 m=1
erefcopy refcopy 0 vref 0 1
vstep inpsource refcopy pwl(0 {low} {start} {low} {start+1n} {high})
rinp inpsource inp 1k
xcmp vdd 0 inp bl out pbias pcmp comparator
cout out 0 5f

.option method=gear reltol=1e-4 gmin=1e-11 itl1=500 trtol=1 noinit
.control
set num_threads=1
save out inp bl vref vth vdd

* rising trip of inp - vth by a slow DC sweep of the step source
op
let span_low = v(vth) - v(vref) - 0.02
let span_high = v(vth) - v(vref) + 0.02
set span_low = $&span_low
set span_high = $&span_high
dc vstep $span_low $span_high 20u
let half = v(vdd)[0]/2
let difference = v(inp) - v(vth)
meas dc trip_at when v(out)=$&half rise=1
meas dc trip find difference at=trip_at
let trip_mv = trip*1e3
let vth_mv = (v(vth)[0] - v(vref)[0])*1e3
print trip_mv vth_mv
set trip = $&trip_at

* share of a 20 mV step on inp that reaches inn, from 25 mV to 5 mV below the trip, and its decay
let level = $trip - 0.025
alterparam low = $&level
let level = $trip - 0.005
alterparam high = $&level
reset
tran 0.1n 0.5u 0 2n
let bump = v(bl) - v(vth)
meas tran bump_before avg bump from=0.2u to=0.29u
meas tran bump_early find bump at=0.305u
meas tran bump_late find bump at=0.335u
let couple_tau_ns = 30/ln((bump_early - bump_before)/(bump_late - bump_before))
let couple_share = (bump_early - bump_before)/0.02*exp(4.5/couple_tau_ns)
print couple_share couple_tau_ns

* delays from 5 mV below the trip to 2 mV and 8 mV above it, 1 ns edges
let level = $trip - 0.005
alterparam low = $&level
foreach overdrive 2 8
  let level = $trip + $overdrive*1e-3
  alterparam high = $&level
  reset
  tran 0.1n 0.6u 0 2n
  let half = v(vdd)[0]/2
  meas tran edge when v(out)=$&half rise=1
  let delay_{$overdrive}mv_ns = (edge - 0.3005u)*1e9
  print delay_{$overdrive}mv_ns
end
.endc
