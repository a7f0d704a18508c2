* model pixel and search logic
* tilecount/pixels.py puts the model cards and vdd ahead of this, and the injection level after it.
* A node named vdd would hide a vector of that name after tran, so the control reads supply.
.csparam supply={vdd}
vsup vdd 0 {vdd}
nchannel vdd 0 in inj vinj code0 code1 code2 code3 out channel
cdet in 0 250f
rvinj vinj_s vinj 1k
cvinj vinj 0 10p
cout out 0 5f

* clock, reset and start
vclk clk 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 250n 0 252n {vdd})
vstart start 0 pwl(0 0 320n 0 322n {vdd} 420n {vdd} 422n 0)

* logic inputs
* in_low equals in_high, because an unknown level on clk reaches Icarus as a second rising edge.
aread [clk rst_n start out] [clk_d rst_n_d start_d out_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* search logic in Icarus
asearch [clk_d rst_n_d start_d out_d] [code3_d code2_d code1_d code0_d inj_d busy_d done_d] search_logic

* logic outputs with 1 ns edges
adrive [code3_d code2_d code1_d code0_d inj_d busy_d done_d] [code3 code2 code1 code0 inj_b busy done] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
rinj inj_b inj 100
