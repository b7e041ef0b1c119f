* vga_gm56: output load transconductor with its PMOS current-source loads, G56 = 0.30 mS
.subckt vga_gm56 OUTP OUTM VSENSE VCMFB VBN VBP VDD VSS
* pair with gate and drain on the same output, gm/Id about 15 at 120 uA, long for matching
xm5 OUTP OUTP S5 VSS sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
xm6 OUTM OUTM S6 VSS sky130_fd_pr__nfet_01v8 w=70 l=1 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32

* degeneration in two halves; the midpoint VSENSE is the output common mode less Vgs of M5
xr56a S5 VSENSE VSS sky130_fd_pr__res_high_po w=2.85 l=23.16
xr56b VSENSE S6 VSS sky130_fd_pr__res_high_po w=2.85 l=23.16

* split tails, 120 uA each; they carry no common-mode current from the outputs
xmt5 S5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmt6 S6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* fixed loads, about 660 uA each at 3 uA/sq; L = 2 um for low output conductance
xmpf1 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=456 l=2 nf=48 ad=66.1 as=68.9 pd=475.8 ps=495.2
xmpf2 OUTM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=456 l=2 nf=48 ad=66.1 as=68.9 pd=475.8 ps=495.2

* common-mode controlled loads, about 56 uA each, mirrored 3:1 from the diode in vga_cmfb
xmpc1 OUTP VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12.75 l=0.5 nf=2 ad=1.849 as=3.697 pd=13.33 ps=26.66
xmpc2 OUTM VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12.75 l=0.5 nf=2 ad=1.849 as=3.697 pd=13.33 ps=26.66
.ends vga_gm56
