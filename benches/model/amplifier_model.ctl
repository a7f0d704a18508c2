* amplifier model run: hits
* The run stops once the large hit has returned below 50 mV.
set num_threads=1
save nchannel#amp
stop when time > 1.6u when v(nchannel#amp) < 0.05
tran 0.5n 4u 0 5n
delete all
let amp = v(nchannel#amp)
