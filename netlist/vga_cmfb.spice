* vga_cmfb: output common-mode error amplifier
.subckt vga_cmfb VSENSE VCM VCMFB VBN VBP VDD VSS
* reference, a quarter-size replica of M5 at a quarter of its current
xmr VDD VCM VREF VSS sky130_fd_pr__nfet_01v8 w=17.5 l=1 nf=2 ad=2.537 as=5.075 pd=18.08 ps=36.16
xmtr VREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* PMOS pair, short and with its well on the tail node to leave the tail headroom at ss and -20 C
xm7 X VSENSE TAIL TAIL sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8 VCMFB VREF TAIL TAIL sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=27 l=2 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16

* mirror 1:2.25, so the diode below carries 25 uA when the inputs balance
xm9 X X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 VCMFB X VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* diode at VCMFB; its low impedance puts the VCMFB pole well above the loop crossover
xm12 VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=4.25 l=0.5 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08

* wire loads
cwr VREF VSS 5f
cwt TAIL VSS 5f
cwx X VSS 5f
cwf VCMFB VSS 5f
.ends vga_cmfb
