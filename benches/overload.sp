* overload: highest gain, 20 mV in, 200 ns of 0.5 V and then of 1.0 V differential, back to 20 mV
.include ../netlist/vga.spice
.param vdd=1.8
.param overload=0.5

* supply, references and control
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0
vcs vcs 0 1.55
rc vcs vc 1k

* input, 20 mV differential, overload from 300 to 500 ns with 1 ns edges, 100 ohm a side
vinp inps 0 pwl(0 1.16 300n 1.16 301n {1.15 + overload / 2} 500n {1.15 + overload / 2} 501n 1.16)
vinm inms 0 pwl(0 1.14 300n 1.14 301n {1.15 - overload / 2} 500n {1.15 - overload / 2} 501n 1.14)
rinp inps inp 100
rinm inms inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

* benches/overload_post.py reads overload05 and overload10 from the run folder
.save v(outp) v(outm)
.tran 0.2n 1500n 0 0.2n
.control
run
wrdata overload05 v(outp) v(outm)
alterparam overload=1.0
reset
run
wrdata overload10 v(outp) v(outm)
.endc
.end
