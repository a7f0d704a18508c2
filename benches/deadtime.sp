tilecount dead time: least spacing after a large detector hit at which a 3500 e- hit gives its own pulse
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
.param big_electrons=27800
.param spacing=1u
.param big={big_electrons*electron/10n} small={3500*electron/10n}

* supply and quiet strobe
vsup vsup 0 {vdd}
vinj inj_s 0 0

* large hit at 0.5 us, then 3500 e- one spacing later, trapezoids of 1 ns edges and 10 ns length
idet in 0 pwl(0 0 0.5u 0 0.501u {big} 0.51u {big} 0.511u 0
+ {0.5u+spacing} 0 {0.501u+spacing} {small} {0.51u+spacing} {small} {0.511u+spacing} 0)

.control
set num_threads=1

* bisect the spacing for each large charge
foreach electrons 27800 55600 83400
  alterparam big_electrons = $electrons
  set shortest = 0.1u
  set longest = 6u
  repeat 7
    let middle = ($shortest + $longest)/2
    set spacing = "$&middle"
    alterparam spacing = $spacing
    reset
    let stop = 0.5u + middle + 0.6u
    tran 1n $&stop 0 10n

    * own pulse: out rises through half the supply after the second hit starts
    let half = v(vsup)[0]/2
    let second = 0.5u + middle
    let rise = -1
    meas tran rise when v(out)=half rise=last
    if rise gt second
      set longest = $spacing
    else
      set shortest = $spacing
    end
    echo "step: $electrons e- spacing $spacing own pulse $&rise"
  end
  let dead_ns = $longest*1e9
  echo "dead_time_{$electrons}e_ns = $&dead_ns"
end
.endc
.end
