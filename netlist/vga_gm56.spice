* vga_gm56: output load transconductor with its PMOS current-source loads, G56 = 0.30 mS
.subckt vga_gm56 OUTP OUTM VSENSE VCMFB VBN VBP VDD VSS
* pair with gate and drain on the same output, gm/Id about 15 at 120 uA, long for matching; eight
* fingers, half of each device either side of the quad, so that their centroids coincide
xm5 OUTP OUTP S5 VSS sky130_fd_pr__nfet_01v8 w=70 l=1 nf=8 ad=10.15 as=20.3 pd=72.32 ps=144.64
xm6 OUTM OUTM S6 VSS sky130_fd_pr__nfet_01v8 w=70 l=1 nf=8 ad=10.15 as=20.3 pd=72.32 ps=144.64

* degeneration in two halves of seven R34 units (2.75 kohm a half); the midpoint VSENSE is the
* output common mode less Vgs of M5
xr56a1 S5 R56A1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56a2 R56A1 R56A2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56a3 R56A2 R56A3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56a4 R56A3 R56A4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56a5 R56A4 R56A5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56a6 R56A5 R56A6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56a7 R56A6 VSENSE VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56b1 VSENSE R56B1 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56b2 R56B1 R56B2 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56b3 R56B2 R56B3 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56b4 R56B3 R56B4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56b5 R56B4 R56B5 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56b6 R56B5 R56B6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr56b7 R56B6 S6 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24

* split tails, 120 uA each; they carry no common-mode current from the outputs
xmt5 S5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xmt6 S6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* fixed loads, about 660 uA each at 3 uA/sq; L = 2 um for low output conductance
xmpf1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=456 l=2 nf=48 ad=66.12 as=71.63 pd=469.92 ps=509.08
xmpf2 OUTM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=456 l=2 nf=48 ad=66.12 as=71.63 pd=469.92 ps=509.08

* common-mode controlled loads, about 56 uA each, mirrored 3:1 from the diode in vga_cmfb
xmpc1 OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12.75 l=0.5 nf=2 ad=3.698 as=3.698 pd=26.66 ps=26.66
xmpc2 OUTM VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12.75 l=0.5 nf=2 ad=3.698 as=3.698 pd=26.66 ps=26.66
.ends vga_gm56
