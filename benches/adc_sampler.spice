* adc_sampler: the ADC's sampling capacitor on the reference, reset to vss between samples

* The packet is the net charge drawn from ref in one sample. The switches
* load the sampled node with about 8.8 fF of their own (8.1 to 9.6 fF over the
* four corners, levels and charges, sampler alone from an ideal source), so the
* capacitor is that much less than charge/level. Their channel charge and gate
* feedthrough still kick ref at each edge, as in a real sampler.
.subckt adc_sampler vdd vss ref charge=100f level=0.75 period=25n first=50n
.param csample={charge/level - 8.8f}

* sampling switch, closed for 8 ns from each sampling edge
vsample sample_drive vss pulse(0 {vdd} {first} 1n 1n 7n {period})
rsample sample_drive sample 1k
vsample_b sample_b_drive vss pulse({vdd} 0 {first} 1n 1n 7n {period})
rsample_b sample_b_drive sample_b 1k
xsn ref sample top vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp ref sample_b top vdd sg13_lv_pmos w=4u l=0.13u ng=2
csample top vss {csample}

* reset, closed from 11 to 22 ns of each sample and before the first
vreset reset_drive vss pulse({vdd} 0 {first - 3n} 1n 1n 12n {period})
rreset reset_drive reset 1k
xr top reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends adc_sampler
