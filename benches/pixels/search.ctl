* one search: Icarus runs once in a process, so this is the only tran
set num_threads=1
save code0 code1 code2 code3 done
tran 1n 12u 0 5n
let half = supply/2
meas tran finished when v(done)=$&half rise=1
meas tran bit3 find v(code3) at=11.9u
meas tran bit2 find v(code2) at=11.9u
meas tran bit1 find v(code1) at=11.9u
meas tran bit0 find v(code0) at=11.9u
let code = (8*bit3 + 4*bit2 + 2*bit1 + bit0)/supply
let finished_us = finished*1e6
print code finished_us
