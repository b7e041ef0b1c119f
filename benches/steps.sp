* steps: gain steps inside the range, 25 mV DC differential input, VC steps at 200 ns with a 1 ns edge
.include ../netlist/vga.spice
.param vdd=1.8
.param vcstart=0.75
.param vcend=1.15

* supply, references and control
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0
vcs vcs 0 pwl(0 {vcstart} 200n {vcstart} 201n {vcend})
rc vcs vc 1k

* input, 25 mV differential, 100 ohm a side
vinp inps 0 1.1625
vinm inms 0 1.1375
rinp inps inp 100
rinm inms inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

* one run a step; benches/steps_post.py reads the four files from the run folder
.save v(outp) v(outm)
.tran 0.2n 600n 0 0.2n
.control
run
wrdata step_low_mid v(outp) v(outm)
alterparam vcstart=1.55
alterparam vcend=1.15
reset
run
wrdata step_high_mid v(outp) v(outm)
alterparam vcstart=1.15
alterparam vcend=0.75
reset
run
wrdata step_mid_low v(outp) v(outm)
alterparam vcstart=1.15
alterparam vcend=1.55
reset
run
wrdata step_mid_high v(outp) v(outm)
.endc
.end
