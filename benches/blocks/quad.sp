* quad: vga_quad steering against VCTRL, and its split against the tail current
.include ../../netlist/vga_gm34.spice
.include ../../netlist/vga_quad.spice
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_ctrl.spice
.param vdd=1.8
.param vsig=0.01
.param vfix=0.15

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xctrl vcm vcm ctrlp ctrlm vq vbn 0 vga_ctrl

* one sweep: VCTRLP - VCTRLM for the steering copies, the Gm34 input for the tail copy
vs sweep 0 0
vcc cc 0 1.3
egp gp cc sweep 0 0.5
egm gm cc sweep 0 -0.5

* steering copies, Gm34 input at VCM plus and minus vsig/2 a side
* With SA and SB equal the crossed drains cancel, so Aii is taken between two copies driven apart.
vup inup vcm {vsig/2}
vum inum vcm {-vsig/2}
xgu inup inum sau sbu vbn vbp vdd 0 vga_gm34
vsau qsau sau 0
vsbu qsbu sbu 0
xqu qsau qsbu gp gm opu omu 0 vga_quad
vopu vcm opu 0
vomu vcm omu 0

vdp indp vcm {-vsig/2}
vdm indm vcm {vsig/2}
xgd indp indm sad sbd vbn vbp vdd 0 vga_gm34
vsad qsad sad 0
vsbd qsbd sbd 0
xqd qsad qsbd gp gm opd omd 0 vga_quad
vopd vcm opd 0
vomd vcm omd 0

baii aii 0 v={(i(vopu)-i(vomu)-i(vopd)+i(vomd))/(i(vsau)-i(vsbu)-i(vsad)+i(vsbd))}

* tail copy at fixed VCTRL, Gm34 driven from the sweep through 100 ohm a side
vfp fp cc {vfix/2}
vfm fm cc {-vfix/2}
etp tps vcm sweep 0 0.5
etm tms vcm sweep 0 -0.5
rtp tps tp 100
rtm tms tm 100
xgt tp tm sat sbt vbn vbp vdd 0 vga_gm34
vsat qsat sat 0
vsbt qsbt sbt 0
xqt qsat qsbt fp fm opt omt 0 vga_quad
vopt vcm opt 0
vomt vcm omt 0

* SA change against the mean tail, and the split of the SA pair
* The pins mix both pairs, so the split is read from the drain currents of QA1 and QA2 by schematic name.
brel rel 0 v={2*i(vsat)/(i(vsat)+i(vsbt))-1}
.save v(aii) v(rel) @m.xqt.xqa1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xqt.xqa2.msky130_fd_pr__nfet_01v8_lvt[id]

.dc vs -0.3 0.3 0.005
.meas dc aii_m200 find v(aii) at=-0.2
.meas dc aii_m100 find v(aii) at=-0.1
.meas dc aii_0 find v(aii) at=0
.meas dc aii_p100 find v(aii) at=0.1
.meas dc aii_p200 find v(aii) at=0.2
.meas dc aii_09_ss find v(aii) at=vfix

.meas dc ia_low find @m.xqt.xqa1.msky130_fd_pr__nfet_01v8_lvt[id] when v(rel)=-0.27
.meas dc ib_low find @m.xqt.xqa2.msky130_fd_pr__nfet_01v8_lvt[id] when v(rel)=-0.27
.meas dc ia_nom find @m.xqt.xqa1.msky130_fd_pr__nfet_01v8_lvt[id] at=0
.meas dc ib_nom find @m.xqt.xqa2.msky130_fd_pr__nfet_01v8_lvt[id] at=0
.meas dc ia_high find @m.xqt.xqa1.msky130_fd_pr__nfet_01v8_lvt[id] when v(rel)=0.27
.meas dc ib_high find @m.xqt.xqa2.msky130_fd_pr__nfet_01v8_lvt[id] when v(rel)=0.27
.meas dc aii_09_low param='(ia_low-ib_low)/(ia_low+ib_low)'
.meas dc aii_09_nom param='(ia_nom-ib_nom)/(ia_nom+ib_nom)'
.meas dc aii_09_high param='(ia_high-ib_high)/(ia_high+ib_high)'
.meas dc aii_09_shift param='max(abs(aii_09_low-aii_09_nom),abs(aii_09_high-aii_09_nom))'
.end
