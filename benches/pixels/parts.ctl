* pixel parts: DAC levels at the operating point, and the amplifier's answer to 300 e- injected
* and to 300 e- from the detector, which gives the pixel's own injection ratio
.control
set num_threads=1
save v(xdut.xcore.bl) v(vth) v(xdut.xcore.amp_out) v(vref)

* bl above vth at code 0 and at each single bit
foreach code 0 1 2 4 8
  let bits = $code
  let bit = 0
  while bit < 4
    let value = floor(bits/2^bit) - 2*floor(bits/2^(bit+1))
    alterparam c$&bit = $&value
    let bit = bit + 1
  end
  reset
  op
  let level_{$code}_mv = (v(xdut.xcore.bl) - v(vth))*1e3
  print level_{$code}_mv
end

* injected charge at code 15
* The ratio is taken at code 15, where no pixel's threshold comes near 300 e-, because a pulse of
* out kicks amp_out and spoils the peak.
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
reset
let level = 300/$&electrons_per_volt
alter vvinj dc = $&level
tran 1n 0.4u
let amp = v(xdut.xcore.amp_out) - v(vref)
meas tran rest avg amp from=10n to=45n
meas tran top max amp from=50n to=0.4u
let injected_peak_mv = (top - rest)*1e3
print injected_peak_mv

* detector charge at code 15, with the strobe's level at zero
alter vvinj dc = 0
alterparam detector_current = $&detector_step
reset
tran 1n 0.4u
let amp = v(xdut.xcore.amp_out) - v(vref)
meas tran rest avg amp from=10n to=45n
meas tran top max amp from=50n to=0.4u
let detector_peak_mv = (top - rest)*1e3
print detector_peak_mv
.endc
