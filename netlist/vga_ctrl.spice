* vga_ctrl: control converter, VC against VCM to the differential quad drive VCTRLP, VCTRLM
.subckt vga_ctrl VC VCM VCTRLP VCTRLM VQ VBN VSS
* pair, 50 uA a side; VC up pulls VCTRLP down and raises the gain
xmc1 VCTRLP VC SC1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc2 VCTRLM VCM SC2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, 5.6 kohm: 45 uA of the 50 uA is steered at VC = VCM +- 0.4 V
xrc SC1 SC2 VSS sky130_fd_pr__res_high_po w=1 l=16.06

* split tails
xmt1 SC1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xmt2 SC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* loads to VQ, 2.2 kohm for 0.2 V of full differential swing; the conducting quad gate
* then sits within about 0.05 V of VQ at 0 dB
xrl1 VQ VCTRLP VSS sky130_fd_pr__res_high_po w=1 l=5.6
xrl2 VQ VCTRLM VSS sky130_fd_pr__res_high_po w=1 l=5.6

* wire loads
cw1 SC1 VSS 5f
cw2 SC2 VSS 5f
.ends vga_ctrl
