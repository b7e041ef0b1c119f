* vga_bias: cascoded mirror from IREF, and the quad gate reference VQ
.subckt vga_bias IREF VCM PD PDB HOLD VBN VBP VQ VDD VSS
* reference branch, wide-swing cascode; 20 uA through 15 kohm holds MN0 at about 0.3 V,
* the drain level of the mirrors below. xrc is drawn at the kit's 1.41 um width in three units,
* each of which adds 0.28 kohm of end resistance, so they are 20.5 um long rather than the 21.15 um
* that l/w alone would give. The VR mirrors and their cascodes come in 5 um fingers, two to a
* drain, so that all four mirrors interleave in one common-centroid row.
xrc1 IREF RC1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
xrc2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
xrc3 RC2 VR VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
xmnc VR IREF C0 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn0 C0 VR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* PMOS bias, 70 uA into a diode at the loads' 3 uA/sq, so the 17 pF of load and bleed gates
* recovers within the output pole's time after an overload.
xmn1 C1 VR VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=2 nf=14 ad=10.15 as=10.15 pd=74.06 ps=74.06
xmn1c VBP IREF C1 VSS sky130_fd_pr__nfet_01v8 w=70 l=2 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xmp0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=46.67 l=2 nf=7 ad=6.765 as=6.765 pd=48.68 ps=48.68

* tail bias VBN, 60 uA into a cascoded diode like the reference, through its own 20 uA
* PMOS turnaround. The tails' 18 pF of gates then settles in about 30 ns after an overload,
* and neither the reference nor VBP sees their kick. Fed from VBP instead, the loads' 2 MHz
* ripple reached the tails and cut the 0 dB swing by 15%.
xmn3 C3 VR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmn3c VBT IREF C3 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmpt VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=13.33 l=2 nf=2 ad=1.933 as=3.866 pd=13.91 ps=27.82
xmpn DN VBT VDD VDD sky130_fd_pr__pfet_01v8 w=40.44 l=2 nf=6 ad=7.818 as=5.864 pd=56.24 ps=42.18
xrn DN VBN VSS sky130_fd_pr__res_high_po w=1.41 l=19.7
* xmnn keeps the 10 um fingers of the tails it sets; xmnnc comes in 5 um fingers for the mirror row
xmnnc VBN DN CN VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmnn CN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=11.6 as=8.7 pd=82.32 ps=61.74

* VQ source, 100 uA: 50 uA for the vga_ctrl loads and 50 uA down the replica stack.
* It has its own diode at 0.25 uA/sq, because VQ sits within 0.2 V of VDD at ss and -20 C.
xmn2 C2 VR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmn2c VBQ IREF C2 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmpb VBQ VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmpq VQ VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=58 as=58 pd=411.6 ps=411.6

* replica stack: a quad device at its 0 dB density on top of a level shift from M3's source,
* so VQ follows VCM, Vgs of M3 and Vgs of the quad. xmqr (5.5 um fingers) and xm3r (5 um) are
* split to fit the height of the cascode row they sit in. xrq is two units of 18.78 um, which keep
* its 9.2 kohm with the end resistance of the second unit.
xmqr VQ VQ Y VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=0.5 nf=6 ad=4.785 as=6.38 pd=34.74 ps=46.32
xrq1 Y RQ VSS sky130_fd_pr__res_high_po w=1.41 l=18.78
xrq2 RQ X VSS sky130_fd_pr__res_high_po w=1.41 l=18.78
xm3r VDD VCM X VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmtx X VBN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* power-down inverter, the only gate in the IP
xmpi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down switches: IREF shunted to VSS at a few mV and VBN held there, so every tail is off;
* VBQ and VBT pulled to VDD, so the VQ source and the VBN source are off. The VBN pull-down is
* weak, so at entry VBN falls after the loads are off and the outputs never rise toward VDD.
xsref IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xsbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbq VBQ PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xsbt VBT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29

* loads: VBP is held at VDD while ENABLE is low. PD clears ENABLE at once, and at wake-up a
* 0.6 uA copy of the VBT current charges it to 1 V in about 0.3 us, so VBN has settled before
* the loads come on.
xsbp VBP ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsen ENABLE PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmen ENABLE VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xcen and xchd come in two fingers each, to fit the low row above the VBN chain
xcen VSS ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=2 ad=0.5437 as=0.5437 pd=4.185 ps=4.185

* HOLD, to vga_capbank: high while ENABLE is low, then discharged by a copy of the tail current,
* so the bank's plates stay at VSS until the outputs have settled, about 1 us after PD falls
xmhp HOLD ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn HOLD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchd VSS HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=3.3 nf=2 ad=0.3589 as=0.3589 pd=2.91 ps=2.91

* cascode nodes; without these, IREF's fall at entry kicked them to -0.34 V, where they floated
xsc0 C0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xsc1 C1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xsc2 C2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xsc3 C3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xscn CN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vga_bias
