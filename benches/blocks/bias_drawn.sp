* bias_drawn: vga_bias levels with VQ loaded by vga_ctrl, node figures only for the extracted cell
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_ctrl.spice
.param vdd=1.8

* the circuit of bias.sp, without its device probes, which an extraction renumbers
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vcm vcm 0 1.15
xdut iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xctrl vcm vcm ctrlp ctrlm vq vbn 0 vga_ctrl

bidd idd 0 v={-i(vdd)*1e6}

.save v(vbn) v(vbp) v(vq) v(idd)

.dc vcm 1.09 1.21 0.005
.meas dc vbn_v find v(vbn) at=1.15
.meas dc vbp_v find v(vbp) at=1.15
.meas dc vq_v find v(vq) at=1.15
.meas dc idd_ua find v(idd) at=1.15
.meas dc vq_low find v(vq) at=1.1
.meas dc vq_high find v(vq) at=1.2
.meas dc dvq_dvcm param='(vq_high-vq_low)/0.1'
.end
