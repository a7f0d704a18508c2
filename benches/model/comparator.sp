* comparator block run for the channel model
* bias_bank makes pbias, pcmp, vref and vth. inn sits on vth through R_BL as at code 0, and inp
* moves about vref through 1 kOhm as amp_out would.
.param start=30n

.include bias.inc

* the csa input diode on ibn_csa
xcsadiode ibn_csa ibn_csa 0 0 sg13_lv_nmos w=0.7u l=10u ng=1 m=1

* inputs: inp rests at vlow above vth while vonvth is 1 (the DC sweeps) and above vref while it is
* 0 (the transients), and steps by vrise at start, with a 1 ns edge
xrbl bl vth 0 rppd w=0.5e-6 l=27.0e-6 b=3 m=1
vonvth onvth 0 1
vlow low 0 0
vrise rise 0 0
vedge edge 0 pwl(0 0 {start} 0 {start+1n} 1)
binpsource inpsource 0 v=v(vref) + v(onvth)*(v(vth) - v(vref)) + v(low) + v(rise)*v(edge)
rinp inpsource inp 1k
xcmp vdd 0 inp bl out pbias pcmp comparator
cout out 0 5f

.option method=gear reltol=1e-4 gmin=1e-11 itl1=500 trtol=1 noinit noopiter
.control
set num_threads=1
save out inp bl vref vth vdd
set start = 30n

* rising trip of inp - vth by a slow DC sweep in 20 uV steps, on a grid from 20 mV below vth
* The first sweep covers 1 mV either side of vth. Where the trip lies outside it, a sweep in 0.5 mV
* steps over 20 mV either side finds it first.
dc vlow -1m 1m 20u
let half = v(vdd)[0]/2
set half = $&half
let last = length(v(out)) - 1
if v(out)[0] > $half or v(out)[last] < $half
  echo "trip outside the first sweep"
  dc vlow -20m 20m 0.5m
  meas dc coarse when v(out)=$half rise=1
  let fine_low = 20u*floor(coarse/20u - 30)
  let fine_high = fine_low + 1.2m
  set fine_low = $&fine_low
  set fine_high = $&fine_high
  dc vlow $fine_low $fine_high 20u
end
let difference = v(inp) - v(vth)
meas dc trip_at when v(out)=$half rise=1
meas dc trip find difference at=trip_at
let trip_mv = trip*1e3
let vth_mv = (v(vth)[0] - v(vref)[0])*1e3
print trip_mv vth_mv
let trip_above_vref = vth_mv*1e-3 + trip_at
set trip = $&trip_above_vref
alter vonvth dc = 0

* share of a 20 mV step on inp that reaches inn, from 25 mV to 5 mV below the trip, and its decay
let level = $trip - 0.025
alter vlow dc = $&level
alter vrise dc = 0.02
let stop = $start + 40n
tran 0.1n $&stop 0 2n
let bump = v(bl) - v(vth)
let from = $start - 25n
let to = $start - 5n
let early = $start + 5n
let late = $start + 35n
meas tran bump_before avg bump from=$&from to=$&to
meas tran bump_early find bump at=$&early
meas tran bump_late find bump at=$&late
let couple_tau_ns = 30/ln((bump_early - bump_before)/(bump_late - bump_before))
let couple_share = (bump_early - bump_before)/0.02*exp(4.5/couple_tau_ns)
print couple_share couple_tau_ns

* delays from 5 mV below the trip to 2 mV and 8 mV above it, 1 ns edges
* Each transient stops once out has crossed half the supply, to avoid simulating the settled output.
let level = $trip - 0.005
alter vlow dc = $&level
foreach overdrive 2 8
  let rise = 0.005 + $overdrive*1e-3
  alter vrise dc = $&rise
  let stop = $start + 150n
  stop when v(out) > $half
  tran 0.1n $&stop 0 2n
  delete all
  meas tran edge when v(out)=$half rise=1
  let delay_{$overdrive}mv_ns = (edge - $start - 0.5n)*1e9
  print delay_{$overdrive}mv_ns
end
.endc
