* function: 1 MHz, 40 mVpp differential, VC stepped low, mid and high
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0
vcs vcs 0 pwl(0 0.75 3u 0.75 3.001u 1.15 6u 1.15 6.001u 1.55)
rc vcs vc 1k

* input, 100 ohm a side
vinp inps 0 sin(1.15 0.01 1meg)
vinm inms 0 sin(1.15 -0.01 1meg)
rinp inps inp 100
rinm inms inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

* differential probes, measurement only
eout od 0 outp outm 1
ein id 0 inp inm 1

.tran 2n 9u
.meas tran out_low pp v(od) from=1u to=3u
.meas tran out_mid pp v(od) from=4u to=6u
.meas tran out_high pp v(od) from=7u to=9u
.meas tran in_pp pp v(id) from=1u to=3u
.meas tran low_db param='20*log10(out_low/in_pp)'
.meas tran mid_db param='20*log10(out_mid/in_pp)'
.meas tran high_db param='20*log10(out_high/in_pp)'
.meas tran span_db param='high_db-low_db'
.end
