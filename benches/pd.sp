* pd: supply current and outputs in power-down, then wake-up with 25 mV in at VC = VCM
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control; the reference has its own source, so vdd carries the VGA alone
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vcm vcm 0 1.15
vb1 b1 0 0
vb0 b0 0 0
vcs vcs 0 1.15
rc vcs vc 1k

* PD rises at 1 us and falls at 5 us, 1 ns edges
vpds pds 0 pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
rpd pds pd 1k

* input, 25 mV differential, 100 ohm a side
vinp inps 0 1.1625
vinm inms 0 1.1375
rinp inps inp 100
rinm inms inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

* current and levels in power-down, 3 to 4 us after PD rises
bidd idd 0 v={-i(vdd)*1e6}
biref irefs 0 v={-i(vref)*1e6}
bvod vod 0 v={(v(outp)-v(outm))*1e3}
.save v(outp) v(outm) v(idd) v(irefs) v(vod) v(iref)
.tran 2n 12u 0 2n
.meas tran idd_pd_ua avg v(idd) from=4u to=5u
.meas tran iref_pd_ua avg v(irefs) from=4u to=5u
.meas tran outp_pd_v avg v(outp) from=4u to=5u
.meas tran outm_pd_v avg v(outm) from=4u to=5u
.meas tran vod_pd_mv avg v(vod) from=4u to=5u
.meas tran iref_pin_pd_v avg v(iref) from=4u to=5u
.meas tran idd_on_ua avg v(idd) from=0.5u to=1u

* benches/pd_post.py reads pd.dat from the run folder for the wake-up time
.control
run
wrdata pd.dat v(outp) v(outm)
.endc
.end
