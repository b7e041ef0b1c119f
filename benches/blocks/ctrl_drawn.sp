* ctrl_drawn: vga_ctrl transfer into the quad gates, node figures only, for the drawn cell (ctrl's circuit)
.include ../../netlist/vga_ctrl.spice
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_gm34.spice
.include ../../netlist/vga_quad.spice
.param vdd=1.8

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias

* the cell, VC swept
vc vc 0 1.15
xdut vc vcm ctrlp ctrlm vq vbn 0 vga_ctrl

* quad gates as the load, quad fed from Gm34 at VCM and drains held at VCM
xgm34 vcm vcm sa sb vbn vbp vdd 0 vga_gm34
xquad sa sb ctrlp ctrlm outp outm 0 vga_quad
vop vcm outp 0
vom vcm outm 0

bvd vd 0 v={v(ctrlp)-v(ctrlm)}
bgate gate 0 v={max(v(ctrlp),v(ctrlm))}
.save v(vd) v(gate)

.dc vc 0.64 1.66 0.005
.meas dc vd075_v find v(vd) at=0.75
.meas dc vd155_v find v(vd) at=1.55
.meas dc vgate075_v find v(gate) at=0.75
.meas dc vd_low find v(vd) at=1.145
.meas dc vd_high find v(vd) at=1.155
.meas dc gain_ctrl param='(vd_high-vd_low)/0.01'
.end
