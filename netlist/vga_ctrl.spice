* vga_ctrl: control converter, VC against VCM to the differential quad drive VCTRLP, VCTRLM
.subckt vga_ctrl VC VCM VCTRLP VCTRLM VQ VBN VSS
* pair, 25 uA a side; VC up pulls VCTRLP down and raises the gain.
* Low threshold, so the VC-side tail keeps its headroom at VC = 0.75 V.
xmc1 VCTRLP VC SC1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmc2 VCTRLM VCM SC2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* degeneration, 11.2 kohm
xrc SC1 SC2 VSS sky130_fd_pr__res_high_po w=1.41 l=46.2

* split tails
xmt1 SC1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=30.8 ps=30.8
xmt2 SC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=2 nf=5 ad=4.35 as=4.35 pd=30.8 ps=30.8

* loads to VQ, 7 kohm. They and the quad gates (about 0.75 pF a line) set the control pole,
* which the gain follows most steeply near VC = VCM; with the wider quad of the fourth release
* these loads made a step to VCM take 60 ns at ss.
xrl1 VQ VCTRLP VSS sky130_fd_pr__res_high_po w=1.41 l=27.98
xrl2 VQ VCTRLM VSS sky130_fd_pr__res_high_po w=1.41 l=27.98

* wire loads
cw1 SC1 VSS 5f
cw2 SC2 VSS 5f
.ends vga_ctrl
