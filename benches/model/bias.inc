* Bias of the model's block runs
* Supply, the bias currents as the channel fixture makes them, and bias_bank.
vsup vdd 0 {vdd}
vbandgap bandgap 0 0.4
xrref bandgap rsense 0 rppd w=0.5e-6 l=78.06e-6 b=9 m=1
vrsense rsense 0 0
firef iref 0 vrsense 1
.param ikrum=16n
ikrum ikrum 0 {ikrum}
xbias vdd 0 iref ikrum pbias pkrum ibn_csa vref vth pcmp bias_bank
