* startup: supply, VCM and IREF ramp from 0 in 1 us
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control ramp together, VC to mid range
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm 0 pwl(0 0 1u 1.15)
iref vdd iref pwl(0 0 1u 20u)
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0
vcs vcs 0 pwl(0 0 1u 1.15)
rc vcs vc 1k

* input at the common mode, 100 ohm a side
rinp vcm inp 100
rinm vcm inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

* benches/startup_post.py reads startup.dat from the run folder
.save v(outp) v(outm)
.tran 5n 20u
.control
run
wrdata startup.dat v(outp) v(outm)
.endc
.end
