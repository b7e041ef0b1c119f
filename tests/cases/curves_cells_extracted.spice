* The cells of bench curves
* vga_core, extracted by the project
* vga_core
.subckt vga_core INP INM VCTRLP VCTRLM OUTP OUTM VSENSE VCMFB VBN VBP VDD VSS
XM1 SA INP S3 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12
Cw0 INM INP 1.2e-14
.ends vga_core

* vga_gm12
.subckt vga_gm12 INP INM OUTP OUTM VBN VSS
xm1 OUTM INP S1 VSS sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=13
.ends vga_gm12
