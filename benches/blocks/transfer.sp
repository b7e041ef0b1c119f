* transfer: Gm12 and Gm34 through the quad into held outputs, across input, output level and VC
.include ../../netlist/vga_gm12.spice
.include ../../netlist/vga_gm34.spice
.include ../../netlist/vga_quad.spice
.include ../../netlist/vga_bias.spice
.include ../../netlist/vga_ctrl.spice
.include conditions.spice
.param vdd=1.8

* one copy of Gm34, the quad and their bias at one VC; its drains come out to be held
.subckt steer inp inm outp outm vc vdd vcm
iref vdd iref 20u
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xctrl vc vcm ctrlp ctrlm vq vbn 0 vga_ctrl
xgm34 inp inm sa sb vbn vbp vdd 0 vga_gm34
xquad sa sb ctrlp ctrlm outp outm 0 vga_quad
.ends

vdd vdd 0 {vdd}
vcm vcm 0 1.15

* differential input around VCM, 100 ohm a side
vd dif 0 0
einp inps vcm dif 0 0.5
einm inms vcm dif 0 -0.5
rinp inps inp 100
rinm inms inm 100

* outputs held at VCM plus and minus half of VO
vo od 0 0
edp dp vcm od 0 0.5
edm dm vcm od 0 -0.5

* Gm12 with its own bias
iref12 vdd iref12 20u
xbias12 iref12 vcm 0 pdb12 hold12 vbn12 vbp12 vq12 vdd 0 vga_bias
xctrl12 vcm vcm ctrlp12 ctrlm12 vq12 vbn12 0 vga_ctrl
xgm12 inp inm op12 om12 vbn12 0 vga_gm12
vop12 dp op12 0
vom12 dm om12 0

* the quad at each VC point
vc0 vc0 0 {steer_first+0*steer_step}
xs0 inp inm op0 om0 vc0 vdd vcm steer
vop0 dp op0 0
vom0 dm om0 0
vc1 vc1 0 {steer_first+1*steer_step}
xs1 inp inm op1 om1 vc1 vdd vcm steer
vop1 dp op1 0
vom1 dm om1 0
vc2 vc2 0 {steer_first+2*steer_step}
xs2 inp inm op2 om2 vc2 vdd vcm steer
vop2 dp op2 0
vom2 dm om2 0
vc3 vc3 0 {steer_first+3*steer_step}
xs3 inp inm op3 om3 vc3 vdd vcm steer
vop3 dp op3 0
vom3 dm om3 0
vc4 vc4 0 {steer_first+4*steer_step}
xs4 inp inm op4 om4 vc4 vdd vcm steer
vop4 dp op4 0
vom4 dm om4 0

* difference current into OUTP and out of OUTM against the input, with VO the outer sweep
.control
dc vd -1.2 1.2 0.04 vo -1.2 1.2 0.2
wrdata transfer_gm12 v(od) i(vom12)-i(vop12)
wrdata transfer_quad_0 v(od) i(vom0)-i(vop0)
wrdata transfer_quad_1 v(od) i(vom1)-i(vop1)
wrdata transfer_quad_2 v(od) i(vom2)-i(vop2)
wrdata transfer_quad_3 v(od) i(vom3)-i(vop3)
wrdata transfer_quad_4 v(od) i(vom4)-i(vop4)
.endc
.end
