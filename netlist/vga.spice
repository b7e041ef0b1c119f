* vga: three-Gm-cell baseband VGA, top level
.include vga_gm12.spice
.include vga_core.spice
.include vga_cmfb.spice
.include vga_bias.spice
.include vga_ctrl.spice
.include vga_capbank.spice

.subckt vga INP INM OUTP OUTM VC VCM IREF B1 B0 PD VDD VSS
xgm12 INP INM OUTP OUTM VBN VSS vga_gm12
xcore INP INM VCTRLP VCTRLM OUTP OUTM VSENSE VCMFB VBN VBP VDD VSS vga_core
xcmfb VSENSE VCM VCMFB VBN VBP HOLD PDB VDD VSS vga_cmfb
xbias IREF VCM PD PDB HOLD VBN VBP VQ VDD VSS vga_bias
xctrl VC VCM VCTRLP VCTRLM VQ VBN VSS vga_ctrl
xbank OUTP OUTM B0 B1 HOLD VSS vga_capbank
.ends vga
