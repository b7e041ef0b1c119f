* ctrl: vga_ctrl transfer into the quad gates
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

* headroom: the VC-side tail at the lowest VC, the VC-side device at the highest
.save v(vd) v(gate) @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]

.dc vc 0.64 1.66 0.005
.meas dc vd075_v find v(vd) at=0.75
.meas dc vd115_v find v(vd) at=1.15
.meas dc vd155_v find v(vd) at=1.55
.meas dc vgate075_v find v(gate) at=0.75
.meas dc vd_low find v(vd) at=1.145
.meas dc vd_high find v(vd) at=1.155
.meas dc gain_ctrl param='(vd_high-vd_low)/0.01'
.meas dc tail_vds find @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] at=0.75
.meas dc tail_vdsat find @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat] at=0.75
.meas dc tail_margin075_v param='tail_vds-tail_vdsat'
.meas dc pair_vds find @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds] at=1.55
.meas dc pair_vdsat find @m.xdut.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=1.55
.meas dc pair_margin155_v param='pair_vds-pair_vdsat'
.end
