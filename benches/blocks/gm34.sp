* gm34: vga_gm34 transfer into a steering quad at full steering
.include ../../netlist/vga_gm34.spice
.include ../../netlist/vga_quad.spice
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

* quad at full steering, drains held at VCM
vgp gp 0 1.425
vgm gm 0 1.175
xdut inp inm sa sb vbn vbp vdd 0 vga_gm34
vsa qsa sa 0
vsb qsb sb 0
xquad qsa qsb gp gm outp outm 0 vga_quad
vop vcm outp 0
vom vcm outm 0

* Gm34 current in uA: sum for the tails, SA less SB for the signal
bsum isum 0 v={(i(vsa)+i(vsb))*1e6}
bdif idif 0 v={(i(vsa)-i(vsb))*1e6}

.dc vd -0.8 0.8 0.005
.meas dc isum0 find v(isum) at=0
.meas dc itail_ua param='isum0/2'
.meas dc ip5 find v(idif) at=0.005
.meas dc im5 find v(idif) at=-0.005
.meas dc ip100 find v(idif) at=0.1
.meas dc im100 find v(idif) at=-0.1
.meas dc ip200 find v(idif) at=0.2
.meas dc im200 find v(idif) at=-0.2
.meas dc g34_ms param='(ip5-im5)/10'
.meas dc idiff100_ua param='(ip100-im100)/2'
.meas dc idiff200_ua param='(ip200-im200)/2'
.end
