* vga_capbank: two-bit bandwidth bank on each output, B1 B0 = 00 is the widest
.subckt vga_capbank OUTP OUTM B0 B1 HOLD VSS
* B0, one 0.95 pF unit a side, a little under half the output node with the core drawn, so the
* codes step by about 0.69, 0.50 and 0.41 of the widest bandwidth. The switch sits at the bottom
* plate to keep its junction off the output.
* Each unit is drawn as two 15.15 um squares, so that both codes of both sides share the array's
* centre; the pair has the capacitance of one 21.5 um square within 0.03%.
* At code 00 an open switch's junction and gate overlap reach the output through its unit, so the
* switches are no wider than needed: at most 272 ohm (B0) and 136 ohm (B1) at ss_hot, which keeps
* each unit's series pole above 600 MHz.
xc0p1 OUTP N0P sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc0p2 OUTP N0P sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xs0p N0P B0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xc0m1 OUTM N0M sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc0m2 OUTM N0M sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xs0m N0M B0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* B1, two units a side
xc1p1 OUTP N1P sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc1p2 OUTP N1P sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc1p3 OUTP N1P sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc1p4 OUTP N1P sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xs1p N1P B1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xc1m1 OUTM N1M sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc1m2 OUTM N1M sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc1m3 OUTM N1M sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xc1m4 OUTM N1M sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
xs1m N1M B1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* output pull-downs, so neither output floats. HOLD comes from vga_bias and stays high for
* about 1 us after PD falls, so at L = 1 um each sinks at most 35 uA then. Each adds 0.5 fF.
xspdp OUTP HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xspdm OUTM HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* plate holds. An open switch's plate follows its output to VSS and below at power-down entry
* and back up at wake-up. Held through both, every plate sits at VSS when HOLD falls, as it does
* after start-up, so the first code change does not kick the outputs.
xsh0p N0P HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsh0m N0M HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsh1p N1P HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsh1m N1M HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends vga_capbank
