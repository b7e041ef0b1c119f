* vga_bias: cascoded mirror from IREF, and the quad gate reference VQ
.subckt vga_bias IREF VCM PD PDB HOLD VBN VBP VQ VDD VSS
* reference branch, wide-swing cascode; 20 uA through 15 kohm holds MN0 at about 0.3 V,
* the drain level of the mirrors below
xrc IREF VR VSS sky130_fd_pr__res_high_po w=1 l=45
xmnc VR IREF C0 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn0 C0 VR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS bias, 70 uA into a diode at the loads' 3 uA/sq, so the 17 pF of load and bleed gates
* recovers within the output pole's time after an overload.
xmn1 C1 VR VSS VSS sky130_fd_pr__nfet_01v8 w=70 l=2 nf=7 ad=11.6 as=11.6 pd=82.3 ps=82.3
xmn1c VBP IREF C1 VSS sky130_fd_pr__nfet_01v8 w=70 l=2 nf=7 ad=11.6 as=11.6 pd=82.3 ps=82.3
xmp0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=46.67 l=2 nf=7 ad=7.734 as=7.734 pd=55.3 ps=55.3

* tail bias VBN, 60 uA into a cascoded diode like the reference, through its own 20 uA
* PMOS turnaround. The tails' 18 pF of gates then settles in about 30 ns after an overload,
* and neither the reference nor VBP sees their kick. Fed from VBP instead, the loads' 2 MHz
* ripple reached the tails and cut the 0 dB swing by 15%.
xmn3 C3 VR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn3c VBT IREF C3 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpt VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=13.33 l=2 nf=2 ad=1.933 as=3.866 pd=13.91 ps=27.82
xmpn DN VBT VDD VDD sky130_fd_pr__pfet_01v8 w=40.44 l=2 nf=6 ad=5.864 as=7.82 pd=42.4 ps=56.5
xrn DN VBN VSS sky130_fd_pr__res_high_po w=1.41 l=19.7
xmnnc VBN DN CN VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=62.9 ps=83.9
xmnn CN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=62.9 ps=83.9

* VQ source, 100 uA: 50 uA for the vga_ctrl loads and 50 uA down the replica stack.
* It has its own diode at 0.25 uA/sq, because VQ sits within 0.2 V of VDD at ss and -20 C.
xmn2 C2 VR VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn2c VBQ IREF C2 VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpb VBQ VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=13.05 pd=83.2 ps=93.6
xmpq VQ VBQ VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* replica stack: a quad device at its 0 dB density on top of a level shift from M3's source,
* so VQ follows VCM, Vgs of M3 and Vgs of the quad
xmqr VQ VQ Y VSS sky130_fd_pr__nfet_01v8_lvt w=33 l=0.5 nf=3 ad=4.785 as=6.38 pd=35.9 ps=47.9
xrq Y X VSS sky130_fd_pr__res_high_po w=1.41 l=38.77
xm3r VDD VCM X VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32
xmtx X VBN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* power-down inverter, the only gate in the IP
xmpi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down switches: IREF shunted to VSS at a few mV and VBN held there, so every tail is off;
* VBQ and VBT pulled to VDD, so the VQ source and the VBN source are off. The VBN pull-down is
* weak, so at entry VBN falls after the loads are off and the outputs never rise toward VDD.
xsref IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbq VBQ PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbt VBT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads: VBP is held at VDD while ENABLE is low. PD clears ENABLE at once, and at wake-up a
* 0.6 uA copy of the VBT current charges it to 1 V in about 0.3 us, so VBN has settled before
* the loads come on.
xsbp VBP ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsen ENABLE PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmen ENABLE VBT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcen VSS ENABLE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* HOLD, to vga_capbank: high while ENABLE is low, then discharged by a copy of the tail current,
* so the bank's plates stay at VSS until the outputs have settled, about 1 us after PD falls
xmhp HOLD ENABLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn HOLD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xchd VSS HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=3.3 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18

* cascode nodes; without these, IREF's fall at entry kicked them to -0.34 V, where they floated
xsc0 C0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc1 C1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc2 C2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc3 C3 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xscn CN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cwpd PDB VSS 5f
cwen ENABLE VSS 5f
cwh HOLD VSS 5f
cwc C0 VSS 5f
cwr VR VSS 5f
cwn DN VSS 5f
cwcn CN VSS 5f
cwt VBT VSS 5f
cwc3 C3 VSS 5f
cwc1 C1 VSS 5f
cwc2 C2 VSS 5f
cwb VBQ VSS 5f
cwy Y VSS 5f
cwx X VSS 5f
.ends vga_bias
