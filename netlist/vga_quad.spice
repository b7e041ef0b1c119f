* vga_quad: cross-coupled steering quad, Aii from +1 (VCTRLP high) to -1 (VCTRLM high)
.subckt vga_quad SA SB VCTRLP VCTRLM OUTP OUTM VSS
* near weak inversion (0.4 uA/sq at a 100 uA split, with Gm34 bled), so the split follows
* tanh(VCTRL/2nUT) and hardly moves with the Gm34 signal current
xqa1 OUTP VCTRLP SA VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xqa2 OUTM VCTRLM SA VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xqb1 OUTM VCTRLP SB VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
xqb2 OUTP VCTRLM SB VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48
.ends vga_quad
