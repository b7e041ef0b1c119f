* vga_gm12: input transconductor straight to the outputs, G12 = 1.5 mS
.subckt vga_gm12 INP INM OUTP OUTM VBN VSS
* pair, gm/Id about 15 at 450 uA so gm R12/2 is near 3.5
xm1 OUTM INP S1 VSS sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=13 ad=20.3 as=20.3 pd=144.1 ps=144.1
xm2 OUTP INM S2 VSS sky130_fd_pr__nfet_01v8 w=130 l=0.5 nf=13 ad=20.3 as=20.3 pd=144.1 ps=144.1

* degeneration, 1.04 kohm sets G12 with the pair's gm
xr12 S1 S2 VSS sky130_fd_pr__res_high_po w=2 l=5.2

* split tails, 450 uA each at 1 uA/um; L = 2 um keeps their flicker noise off the output
xmt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=450 l=2 nf=45 ad=66.7 as=66.7 pd=473.3 ps=473.3
xmt2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=450 l=2 nf=45 ad=66.7 as=66.7 pd=473.3 ps=473.3

* wire loads
cw1 S1 VSS 5f
cw2 S2 VSS 5f
.ends vga_gm12
