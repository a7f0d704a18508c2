* amplifier model run: hits
set num_threads=1
save nchannel#amp
tran 0.5n 11u 0 5n
let amp = v(nchannel#amp)
