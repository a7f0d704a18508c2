* Channel baseline for the block benches
* A copy of the csa input device at its 6 uA sets rest, the level of in, and the baseline sits 0.12 V
* below it, as the replica string in bias_bank puts vref. Both follow the corner as in the channel.
xrest rest rest vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 m=1
irest rest 0 6u
vdrop rest baseline_source 0.12
ebaseline baseline 0 baseline_source 0 1
