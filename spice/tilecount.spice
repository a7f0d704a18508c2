* tilecount channel

* channel, with the csa input gate on its own pin so that the stability bench can open the loop
* vref and vth are made inside from a replica of the csa input device and are pins only for probing
.subckt tilecount_core vdd vss iref ikrum vref vth in gate inj vinj code0 code1 code2 code3 out

* bias
xbias vdd vss iref ikrum pbias pkrum ibn_csa vref vth pcmp bias_bank

* amplifier with its feedback capacitor plate on the detector node
xcsa vdd vss gate in amp_out ibn_csa csa
xkrum vdd vss in amp_out vref pkrum krummenacher

* threshold and comparator
xdac vdd vss vth bl code0 code1 code2 code3 pbias trim_dac
xcmp vdd vss amp_out bl out pbias pcmp comparator

* test charge
xinj vdd vss inj vinj in inject_switch

* estimated wire loads of inject_switch
* csa, krummenacher, comparator and trim_dac are drawn, and their wiring comes from extraction.
xw_in in vss cparasitic c=2f

* estimated wire loads of bias_bank
xw_pbias pbias vss cparasitic c=12f
xw_pkrum pkrum vss cparasitic c=8f
xw_pcmp pcmp vss cparasitic c=6f
xw_vref vref vss cparasitic c=8f
xw_vth vth vss cparasitic c=8f
.ends tilecount_core

* channel as used: the csa gate joins the detector node
.subckt tilecount vdd vss iref ikrum vref vth in inj vinj code0 code1 code2 code3 out
xcore vdd vss iref ikrum vref vth in in inj vinj code0 code1 code2 code3 out tilecount_core
.ends tilecount
