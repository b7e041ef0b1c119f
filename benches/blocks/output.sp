* output: the output node's large-signal curve across VC, and each block's noise there
.include ../../netlist/vga_gm56.spice
.include ../../netlist/vga_cmfb.spice
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_gm12.spice
.include ../../netlist/vga_gm34.spice
.include ../../netlist/vga_quad.spice
.include ../../netlist/vga_ctrl.spice
.include ../../netlist/vga_capbank.spice
.include conditions.spice
.param vdd=1.8

* every cell on the outputs, inputs at VCM, built from schematics so that the noise keeps device names
vdd vdd 0 {vdd}
vcm vcm 0 1.15
vc vc 0 1.15
iref vdd iref 20u
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xgm56 outp outm vsense vcmfb vbn vbp vdd 0 vga_gm56
xcmfb vsense vcm vcmfb vbn vbp 0 pdb vdd 0 vga_cmfb
xgm12 vcm vcm outp outm vbn 0 vga_gm12
xgm34 vcm vcm sa sb vbn vbp vdd 0 vga_gm34
xquad sa sb ctrlp ctrlm outp outm 0 vga_quad
xctrl vc vcm ctrlp ctrlm vq vbn 0 vga_ctrl
xbank outp outm 0 0 0 0 vga_capbank
clp outp 0 1p
clm outm 0 1p

* difference current into OUTP and out of OUTM
iout outm outp dc 0 ac 1
bod od 0 v={v(outp)-v(outm)}

* curves as files numbered by VC point, then the noise at the highest gain and at VCM from 100 kHz
* to 20 MHz; each run leaves its integrated-noise plot current, so the spectra are written from the one before
.csparam vc_first={vc_first}
.csparam vc_step={vc_step}
.csparam vc_count={vc_count}
.csparam noise_vc={noise_vc}
.csparam noise_vc_quad={noise_vc_quad}
.control
let index = 0
while index < vc_count
  let level = vc_first + index * vc_step
  alter vc dc=$&level
  dc iout -400u 400u 10u
  wrdata output_$&index v(od)
  let index = index + 1
end
set filetype=ascii
alter vc dc=$&noise_vc
noise v(outp,outm) iout dec 10 100k 20meg 1
setplot previous
write output_noise.raw all
alter vc dc=$&noise_vc_quad
noise v(outp,outm) iout dec 10 100k 20meg 1
setplot previous
write output_noise_quad.raw all
.endc
.end
