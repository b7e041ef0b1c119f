* vga_capbank: two-bit bandwidth bank on each output, B1 B0 = 00 is the widest
.subckt vga_capbank OUTP OUTM B0 B1 PD VSS
* B0, one 0.95 pF unit a side, a little under half the output node with the core drawn, so the
* codes step by about 0.69, 0.50 and 0.41 of the widest bandwidth. The switch sits at the bottom
* plate to keep its junction off the output.
xc0p OUTP N0P sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xs0p N0P B0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xc0m OUTM N0M sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xs0m N0M B0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* B1, two units a side
xc1p1 OUTP N1P sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xc1p2 OUTP N1P sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xs1p N1P B1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xc1m1 OUTM N1M sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xc1m2 OUTM N1M sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xs1m N1M B1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* power-down pull-downs, so neither output floats; minimum size keeps each under 1 fF
xspdp OUTP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspdm OUTM PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw0p N0P VSS 5f
cw0m N0M VSS 5f
cw1p N1P VSS 5f
cw1m N1M VSS 5f
.ends vga_capbank
