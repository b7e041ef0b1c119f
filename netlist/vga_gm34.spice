* vga_gm34: input transconductor that feeds the steering quad, G34 = 1.3 mS
.subckt vga_gm34 INP INM SA SB VBN VBP VDD VSS
* pair at 360 uA
xm3 SA INP S3 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=34.8 pd=123.48 ps=246.96
xm4 SB INM S4 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=34.8 pd=123.48 ps=246.96

* degeneration, 1.2 kohm in three units of the one unit that R56 also uses, drawn in one row with it
xr34a S3 R34A VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr34b R34A R34B VSS sky130_fd_pr__res_high_po w=2.85 l=2.24
xr34c R34B S4 VSS sky130_fd_pr__res_high_po w=2.85 l=2.24

* split tails, 360 uA each at 1 uA/um
xmt3 S3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02
xmt4 S4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=360 l=2 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02

* bleed, 160 uA a side from VDD at the loads' density, so the quad carries 200 uA a side while
* M3 keeps its bias. The quad's drain conductance at the even split halves, which flattens the
* bandwidth across gain, and the quad now cuts off first at 0 dB, once the signal current
* passes 200 uA.
xmb3 SA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=2 nf=16 ad=15.95 as=15.95 pd=114.64 ps=114.64
xmb4 SB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=110 l=2 nf=16 ad=15.95 as=15.95 pd=114.64 ps=114.64
.ends vga_gm34
