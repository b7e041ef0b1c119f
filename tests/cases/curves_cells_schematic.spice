* The cells of bench noise

* vga_gm12
.subckt vga_gm12 INP INM OUTP OUTM VBN VSS
xm1 OUTM INP S1 VSS sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=13
.ends vga_gm12
