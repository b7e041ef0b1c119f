* vga_ctrl: control converter, VC against VCM to the differential quad drive VCTRLP, VCTRLM
.subckt vga_ctrl VC VCM VCTRLP VCTRLM VQ VBN VSS
* pair, 25 uA a side; VC up pulls VCTRLP down and raises the gain.
* Low threshold, so the VC-side tail keeps its headroom at VC = 0.75 V.
xmc1 VCTRLP VC SC1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmc2 VCTRLM VCM SC2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* degeneration, 11.2 kohm, as four equal units in series. Each unit is shortened for its own pair of
* heads, so the string keeps the resistance of one 46.2 um body.
xrca SC1 RC1 VSS sky130_fd_pr__res_high_po w=1.41 l=10.63
xrcb RC1 RC2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.63
xrcc RC2 RC3 VSS sky130_fd_pr__res_high_po w=1.41 l=10.63
xrcd RC3 SC2 VSS sky130_fd_pr__res_high_po w=1.41 l=10.63

* split tails. 6 fingers, not 5, because a common-centroid row needs an even count a side. The
* converter's current moves VQ, and 4 wider fingers would have taken 27 mV off it.
xmt1 SC1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=2 nf=6 ad=4.831 as=3.624 pd=35.64 ps=26.73
xmt2 SC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=2 nf=6 ad=4.831 as=3.624 pd=35.64 ps=26.73

* loads to VQ, 7 kohm. They and the quad gates (about 0.75 pF a line) set the control pole,
* which the gain follows most steeply near VC = VCM; with the wider quad of the fourth release
* these loads made a step to VCM take 60 ns at ss. Each is two units in series, shortened like the
* degeneration's to keep the resistance of one 27.98 um body.
xrl1a VQ LP VSS sky130_fd_pr__res_high_po w=1.41 l=13.375
xrl1b LP VCTRLP VSS sky130_fd_pr__res_high_po w=1.41 l=13.375
xrl2a VQ LM VSS sky130_fd_pr__res_high_po w=1.41 l=13.375
xrl2b LM VCTRLM VSS sky130_fd_pr__res_high_po w=1.41 l=13.375
.ends vga_ctrl
