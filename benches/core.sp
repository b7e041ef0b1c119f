* core: -3 dB bandwidth of the whole VGA at VC = VCM, code 00
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0
vcs vcs 0 1.15
rc vcs vc 1k

* input, 100 ohm a side
vinp inps 0 1.15 ac 0.5
vinm inms 0 1.15 ac -0.5
rinp inps inp 100
rinm inms inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

.control
ac dec 100 1e5 1e9
let response = db(mag(v(outp) - v(outm)))
meas ac gain_db find response at=1e5
let level = gain_db - 3
meas ac bw_hz when response=level fall=1
let bw = bw_hz / 1e6
echo "bw_mhz = $&bw"
.endc
.end
