* power: supply and reference power at low, mid and high gain
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0
vcs vcs 0 pwl(0 0.75 2u 0.75 2.001u 1.15 4u 1.15 4.001u 1.55)
rc vcs vc 1k

* input at the common mode, 100 ohm a side
rinp vcm inp 100
rinm vcm inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

* iref is fed from vdd, so i(vdd) carries the reference current too
.save i(vdd)
.tran 2n 6u
.meas tran mw_low avg par('-vdd*i(vdd)*1e3') from=1.5u to=1.99u
.meas tran mw_mid avg par('-vdd*i(vdd)*1e3') from=3.5u to=3.99u
.meas tran mw_high avg par('-vdd*i(vdd)*1e3') from=5.5u to=6u
.meas tran mw param='max(mw_low, max(mw_mid, mw_high))'
.end
