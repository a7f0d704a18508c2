csa open-loop gain

Vdd vdd 0 {vdd}
Vss vss 0 0
Iibn vdd ibn 1u

* amplifier with its gate and Cf top plate on one node, as in the channel
Xcsa vdd vss gate gate amp_out ibn csa
Cload amp_out vss 40f

* Close the loop at DC only, with amp_out held 0.12 V below the gate.
* In the channel the replica string puts vref that far below in, and amp_out rests on vref.
Vshift shifted amp_out 0.12
Lbias shifted gate 1e9
Cin gate drive 1
Vdrive drive 0 DC 0 AC 1

.control
set num_threads=1
save gate amp_out
op
ac dec 10 0.1 100
let gain = db(v(amp_out)/v(gate))
meas ac gain_db find gain at=1
.endc
.end
