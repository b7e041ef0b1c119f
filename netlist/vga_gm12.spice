* vga_gm12: input transconductor straight to the outputs, G12 = 1.5 mS
.subckt vga_gm12 INP INM OUTP OUTM VBN VSS
* pair, gm/Id about 15 at 380 uA, widened with the cut from 450 uA so gm R12/2 stays near 3.5
xm1 OUTM INP S1 VSS sky130_fd_pr__nfet_01v8 w=154 l=0.5 nf=14 ad=22.33 as=24.64 pd=167.5 ps=181.1
xm2 OUTP INM S2 VSS sky130_fd_pr__nfet_01v8 w=154 l=0.5 nf=14 ad=22.33 as=24.64 pd=167.5 ps=181.1

* degeneration, 1.04 kohm sets G12 with the pair's gm
xr12 S1 S2 VSS sky130_fd_pr__res_high_po w=2 l=5.2

* split tails, 380 uA each at 1 uA/um; L = 2 um keeps their flicker noise off the output
xmt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=380 l=2 nf=38 ad=55.1 as=58 pd=391.1 ps=411.6
xmt2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=380 l=2 nf=38 ad=55.1 as=58 pd=391.1 ps=411.6

* wire loads
cw1 S1 VSS 5f
cw2 S2 VSS 5f
.ends vga_gm12
