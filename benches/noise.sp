* noise: input-referred noise at 2 MHz, highest gain
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vcs vcs 0 1.55
rc vcs vc 1k

* input, 100 ohm a side
* The only input source sits in series with INP, so the differential input equals vin and
* inoise is referred to it. The source resistors are made noiseless to leave only the VGA.
vin inps vcm dc 0 ac 1
rinp inps inp 100 noisy=0
rinm vcm inm 100 noisy=0

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 vdd 0 vga

* The trailing 1 keeps every device's density, which noise.raw hands to benches/noise_post.py.
* The default solver is kept because KLU breaks .noise.
.control
noise v(outp,outm) vin lin 1 2meg 2meg 1
setplot noise1
let vn = inoise_spectrum * 1e9
let gain = 20 * log10(onoise_spectrum / inoise_spectrum)
echo "vn_nv = $&vn"
echo "gain_db = $&gain"
set filetype=ascii
write noise.raw all
.endc
.end
