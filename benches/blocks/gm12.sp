* gm12: vga_gm12 transfer with its drains held at VCM
.include ../../netlist/vga_gm12.spice
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_ctrl.spice
.param vdd=1.8

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xctrl vcm vcm ctrlp ctrlm vq vbn 0 vga_ctrl

* differential input around VCM, 100 ohm a side
vd dif 0 0
einp inps vcm dif 0 0.5
einm inms vcm dif 0 -0.5
rinp inps inp 100
rinm inms inm 100

* drains held at VCM
xdut inp inm outp outm vbn 0 vga_gm12
vop vcm outp 0
vom vcm outm 0

* output current in uA: sum for the tails, OUTM less OUTP for the signal
bsum isum 0 v={(i(vop)+i(vom))*1e6}
bdif idif 0 v={(i(vom)-i(vop))*1e6}

.dc vd -0.8 0.8 0.005
.meas dc isum0 find v(isum) at=0
.meas dc itail_ua param='isum0/2'
.meas dc ip5 find v(idif) at=0.005
.meas dc im5 find v(idif) at=-0.005
.meas dc ip100 find v(idif) at=0.1
.meas dc im100 find v(idif) at=-0.1
.meas dc ip200 find v(idif) at=0.2
.meas dc im200 find v(idif) at=-0.2
.meas dc g12_ms param='(ip5-im5)/10'
.meas dc idiff100_ua param='(ip100-im100)/2'
.meas dc idiff200_ua param='(ip200-im200)/2'
.end
