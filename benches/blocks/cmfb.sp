* cmfb: vga_cmfb transconductance into the vga_gm56 loads, outputs held at VCM
.include ../../netlist/vga_cmfb.spice
.include ../../netlist/vga_gm56.spice
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_gm12.spice
.include ../../netlist/vga_gm34.spice
.include ../../netlist/vga_quad.spice
.include ../../netlist/vga_ctrl.spice
.param vdd=1.8

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias

* VSENSE swept around the replica level, read inside the cell
xdut vsense vcm vcmfb vbn vbp 0 pdb vdd 0 vga_cmfb
esen ref 0 xdut.vref 0 1
vsw vsense ref 0

* loads on VCMFB, and every tail on the outputs, with the outputs held at VCM
xgm56 outp outm mid vcmfb vbn vbp vdd 0 vga_gm56
xgm12 vcm vcm outp outm vbn 0 vga_gm12
xgm34 vcm vcm sa sb vbn vbp vdd 0 vga_gm34
xquad sa sb ctrlp ctrlm outp outm 0 vga_quad
xctrl vcm vcm ctrlp ctrlm vq vbn 0 vga_ctrl
vhp outp vcm 0
vhm outm vcm 0

* load current less tail current, both outputs, in uA
bnet inet 0 v={(i(vhp)+i(vhm))*1e6}

.control
dc vsw -0.05 0.05 0.001
let gcm = -deriv(v(inet))/1000
meas dc vsense_bal_v find v(vsense) when v(inet)=0
meas dc vref_v find v(ref) when v(inet)=0
meas dc gcm_ms find gcm when v(inet)=0
.endc
.end
