* vga_gm12: input transconductor straight to the outputs, G12 = 1.5 mS
.subckt vga_gm12 INP INM OUTP OUTM VBN VSS
* pair, gm/Id about 15 at 380 uA, widened with the cut from 450 uA so gm R12/2 stays near 3.5.
* 16 fingers, not 14, so that each drawn row holds four two-finger groups of each device.
xm1 OUTM INP S1 VSS sky130_fd_pr__nfet_01v8 w=154 l=0.5 nf=16 ad=22.33 as=44.66 pd=158.6 ps=317.3
xm2 OUTP INM S2 VSS sky130_fd_pr__nfet_01v8 w=154 l=0.5 nf=16 ad=22.33 as=44.66 pd=158.6 ps=317.3

* degeneration, 1.03 kohm sets G12 with the pair's gm. At the kit's 2.85 um width the length keeps
* the resistance of the first w = 2, l = 5.2 (the heads' share falls with width, so l/w alone does not)
xr12 S1 S2 VSS sky130_fd_pr__res_high_po w=2.85 l=7.92

* split tails, 380 uA each at 1 uA/um; L = 2 um keeps their flicker noise off the output.
* 36 fingers, not 38, so that each of the two drawn rows holds nine two-finger units of each tail.
xmt1 S1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=380 l=2 nf=36 ad=55.1 as=55.1 pd=390.4 ps=390.4
xmt2 S2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=380 l=2 nf=36 ad=55.1 as=55.1 pd=390.4 ps=390.4
.ends vga_gm12
