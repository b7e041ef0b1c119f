* vga_ctrl: control converter, VC against VCM to the differential quad drive VCTRLP, VCTRLM
.subckt vga_ctrl VC VCM VCTRLP VCTRLM VQ VBN VSS
* pair, 50 uA a side; VC up pulls VCTRLP down and raises the gain.
* Low threshold, so the VC-side tail keeps its headroom at VC = 0.75 V.
xmc1 VCTRLP VC SC1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmc2 VCTRLM VCM SC2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* degeneration, 5.6 kohm
xrc SC1 SC2 VSS sky130_fd_pr__res_high_po w=1.41 l=23.1

* split tails
xmt1 SC1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmt2 SC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* loads to VQ, 3.5 kohm. They and the quad gates (about 1.5 pF a line) set the control pole,
* which the gain follows most steeply near VC = VCM; at 7 kohm a step to VCM took 60 ns at ss.
xrl1 VQ VCTRLP VSS sky130_fd_pr__res_high_po w=1.41 l=13.99
xrl2 VQ VCTRLM VSS sky130_fd_pr__res_high_po w=1.41 l=13.99

* wire loads
cw1 SC1 VSS 5f
cw2 SC2 VSS 5f
.ends vga_ctrl
