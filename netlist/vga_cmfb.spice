* vga_cmfb: output common-mode error amplifier
.subckt vga_cmfb VSENSE VCM VCMFB VBN VBP VDD VSS
* reference, a quarter-size replica of M5 at a quarter of its current
xmr VDD VCM VREF VSS sky130_fd_pr__nfet_01v8 w=8.75 l=1 nf=1 ad=2.537 as=2.537 pd=18.08 ps=18.08
xmtr VREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32

* PMOS pair with its well on the tail node, for tail headroom at ss and -20 C. At L = 0.15 um
* its drain-induced offset left the loop 75 mV short at ff, 1.71 V, -20 C, so it is 0.25 um long.
xm7 X VSENSE TAIL TAIL sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xm8 VCMFB VREF TAIL TAIL sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xmtp TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20.7 l=2 nf=3 ad=4 as=4 pd=28.8 ps=28.8

* mirror 1:2.15, so the diode below carries 23 uA when the inputs balance and the output
* common mode sits near VCM over the supply range
xm9 X X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 VCMFB X VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=1 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98

* diode at VCMFB; its low impedance puts the VCMFB pole well above the loop crossover
xm12 VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=4.25 l=0.5 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08

* wire loads
cwr VREF VSS 5f
cwt TAIL VSS 5f
cwx X VSS 5f
cwf VCMFB VSS 5f
.ends vga_cmfb
