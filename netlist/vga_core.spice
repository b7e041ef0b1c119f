* vga_core: Gm34, the steering quad, Gm56 and its loads (the drawn block)
.include vga_gm34.spice
.include vga_quad.spice
.include vga_gm56.spice

.subckt vga_core INP INM VCTRLP VCTRLM OUTP OUTM VSENSE VCMFB VBN VBP VDD VSS
xgm34 INP INM SA SB VBN VBP VDD VSS vga_gm34
xquad SA SB VCTRLP VCTRLM OUTP OUTM VSS vga_quad
xgm56 OUTP OUTM VSENSE VCMFB VBN VBP VDD VSS vga_gm56
.ends vga_core
