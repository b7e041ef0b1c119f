* vga_cmfb: output common-mode error amplifier
.subckt vga_cmfb VSENSE VCM VCMFB VBN VBP HOLD PDB VDD VSS
* reference, an eighth-size replica of M5 at an eighth of its current
xmr VDD VCM VREF VSS sky130_fd_pr__nfet_01v8 w=8.75 l=1 nf=1 ad=2.5375 as=2.5375 pd=18.08 ps=18.08
xmtr VREF VBN VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* PMOS pair on a 30 uA tail, drawn ABBA between dummies, its well on the tail node for tail headroom
* at ss and -20 C. At L = 0.15 um its drain-induced offset left the loop 75 mV short at ff, 1.71 V,
* -20 C, so it is 0.25 um long.
xm7 X VSENSE TAIL WELL sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=4.64 as=2.32 pd=33.16 ps=16.58
xm8 VCMFB VREF TAIL WELL sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtp TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20.7 l=2 nf=3 ad=4.002 as=4.002 pd=28.76 ps=28.76

* The pair's well follows the tail through a switch, and sits at VDD from power-down until HOLD
* falls about 1 us after wake-up. In power-down the tail floats a threshold above VSENSE while
* VCMFB rests a threshold below VDD, and until the loop has settled VCMFB stays above the tail,
* so a well on the tail would leave VCMFB's drain forward biased into it.
xswt WELL HOLD TAIL WELL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp WELL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Between PD falling and HOLD falling the well floats, and the tail's rise at wake-up would couple
* it 0.34 V above VDD at ss and -20 C; 0.1 pF to VSS holds it near VDD.
xcwl VSS WELL VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* mirror 1:2.3, so the diode below carries about 20 uA when the inputs balance and the output
* common mode sits near VCM over the supply range. Drawn as 7 and 16 fingers of 0.575 um in one
* common-centroid chain, which gives 1:2.29.
xm9 X X VSS VSS sky130_fd_pr__nfet_01v8 w=4.025 l=1 nf=7 ad=0.667 as=0.584 pd=6.92 ps=6.055
xm10 VCMFB X VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=1 nf=16 ad=1.334 as=1.417 pd=13.84 ps=14.705

* diode at VCMFB; its low impedance puts the VCMFB pole well above the loop crossover
xm12 VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=4.25 l=0.5 nf=1 ad=1.2325 as=1.2325 pd=9.08 ps=9.08

.ends vga_cmfb
