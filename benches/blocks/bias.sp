* bias: vga_bias levels with VQ loaded by vga_ctrl
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_ctrl.spice
.param vdd=1.8

* the reference current comes from its own source, so vdd carries the cell's current alone
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vcm vcm 0 1.15
xdut iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xctrl vcm vcm ctrlp ctrlm vq vbn 0 vga_ctrl

bidd idd 0 v={-i(vdd)*1e6}

* headroom of the VQ source
.save v(vbn) v(vbp) v(vq) v(idd) @m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vdsat]

.dc vcm 1.09 1.21 0.005
.meas dc vbn_v find v(vbn) at=1.15
.meas dc vbp_v find v(vbp) at=1.15
.meas dc vq_v find v(vq) at=1.15
.meas dc idd_ua find v(idd) at=1.15
.meas dc vq_low find v(vq) at=1.1
.meas dc vq_high find v(vq) at=1.2
.meas dc dvq_dvcm param='(vq_high-vq_low)/0.1'
.meas dc vq_vds find @m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vds] at=1.15
.meas dc vq_vdsat find @m.xdut.xmpq.msky130_fd_pr__pfet_01v8[vdsat] at=1.15
.meas dc vq_source_margin_v param='vq_vds-vq_vdsat'
.end
