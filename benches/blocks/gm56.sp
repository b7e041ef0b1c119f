* gm56: vga_gm56 output conductance with its common-mode loop closed
.include ../../netlist/vga_gm56.spice
.include ../../netlist/vga_cmfb.spice
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_gm12.spice
.include ../../netlist/vga_gm34.spice
.include ../../netlist/vga_quad.spice
.include ../../netlist/vga_ctrl.spice
.include ../../netlist/vga_capbank.spice
.include ../../netlist/vga_core.spice
.param vdd=1.8

* the cell, its loop and bias, and the other cells on the outputs (NP, NM) with inputs at VCM
.subckt stage outp outm np nm vc vdd vcm iref
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xdut outp outm vsense vcmfb vbn vbp vdd 0 vga_gm56
xcmfb vsense vcm vcmfb vbn vbp 0 pdb vdd 0 vga_cmfb
clp outp 0 1p
clm outm 0 1p
xgm12 vcm vcm np nm vbn 0 vga_gm12
xgm34 vcm vcm sa sb vbn vbp vdd 0 vga_gm34
xquad sa sb ctrlp ctrlm np nm 0 vga_quad
xctrl vc vcm ctrlp ctrlm vq vbn 0 vga_ctrl
xbank outp outm 0 0 0 0 vga_capbank
.ends

vdd vdd 0 {vdd}
vcm vcm 0 1.15
vc vc 0 1.15

* copy a: the other cells on the outputs
ira vdd irefa 20u
xa outpa outma outpa outma vc vdd vcm irefa stage
iad outma outpa dc 0 ac 1

* copy b: the other cells carry their DC current through 1 H, so only Gm56 and its loads are seen at 1 MHz
irb vdd irefb 20u
xb outpb outmb npb nmb vc vdd vcm irefb stage
lpb outpb npb 1
lmb outmb nmb 1
ibd outmb outpb dc 0 ac 1

* copy c: the same node with the core as drawn where it is extracted, for the output capacitance
.subckt drawn outp outm vc vdd vcm iref
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xcore vcm vcm ctrlp ctrlm outp outm vsense vcmfb vbn vbp vdd 0 vga_core
xcmfb vsense vcm vcmfb vbn vbp 0 pdb vdd 0 vga_cmfb
clp outp 0 1p
clm outm 0 1p
xgm12 vcm vcm outp outm vbn 0 vga_gm12
xctrl vc vcm ctrlp ctrlm vq vbn 0 vga_ctrl
xbank outp outm 0 0 0 0 vga_capbank
.ends

irc vdd irefc 20u
xc outpc outmc vc vdd vcm irefc drawn
icd outmc outpc dc 0 ac 1

* DC levels, then half-circuit output admittance at 1 MHz with a 1 A AC test current, also across VC
bocm ocm 0 v={(v(outpa)+v(outma))/2}
boda oda 0 v={v(outpa)-v(outma)}
bodb odb 0 v={v(outpb)-v(outmb)}
bodc odc 0 v={v(outpc)-v(outmc)}

.control
op
let vocm_v = v(ocm)
let vsense_v = v(xa.vsense)
print vocm_v vsense_v
ac lin 1 1meg 1meg
let g56_ms = real(2/v(odb))*1000
let gout_ms = real(2/v(oda))*1000
let cout_pf = imag(2/v(oda))/(2*pi*1e6)*1e12
let cout_drawn_pf = imag(2/v(odc))/(2*pi*1e6)*1e12
print g56_ms gout_ms cout_pf cout_drawn_pf
alter vc dc=0.75
ac lin 1 1meg 1meg
let gout075_ms = real(2/v(oda))*1000
print gout075_ms
alter vc dc=0.95
ac lin 1 1meg 1meg
let gout095_ms = real(2/v(oda))*1000
print gout095_ms
alter vc dc=1.35
ac lin 1 1meg 1meg
let gout135_ms = real(2/v(oda))*1000
print gout135_ms
alter vc dc=1.55
ac lin 1 1meg 1meg
let gout155_ms = real(2/v(oda))*1000
print gout155_ms
.endc
.end
