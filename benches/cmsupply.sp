* cmsupply: output common-mode loop gain at 1 kHz and 1 MHz, and the supply's open-loop paths into it
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control
vdd vdd 0 {vdd} ac 0
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vcs vc 0 1.15

* input at the common mode, 100 ohm a side
vin ins 0 1.15
rinp ins inp 100
rinm ins inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

* the top level, wired as in vga but with VSENSE split into a return and an injection side, as in cmloop
xgm12 inp inm outp outm vbn 0 vga_gm12
xcore inp inm vctrlp vctrlm outp outm vret vcmfb vbn vbp vdd 0 vga_core
xcmfb vinj vcm vcmfb vbn vbp 0 pdb vdd 0 vga_cmfb
xbias iref vcm 0 pdb hold vbn vbp vq vdd 0 vga_bias
xctrl vc vcm vctrlp vctrlm vq vbn 0 vga_ctrl
xbank outp outm b0 b1 0 0 vga_capbank
cwbn vbn 0 20f
cwbp vbp 0 20f
cwq vq 0 5f

* loop break: DC closed through the inductor, AC injected through the capacitor
lbreak vret vinj 1e6
cinject vinj vac 1
vac vac 0 dc 0 ac 1

.control
* loop gain at code 00
ac dec 20 1e3 1e9
meas ac loop1k_db find vdb(vret) at=1e3
meas ac loop1m_db find vdb(vret) at=1e6
meas ac crossover when vdb(vret)=0 fall=1
let crossover_mhz = crossover / 1e6
echo "loop1k_db = $&loop1k_db"
echo "loop1m_db = $&loop1m_db"
echo "crossover_mhz = $&crossover_mhz"

* supply ripple with the loop open (VSENSE held): output common mode, and the gate drive
* that the ripple leaves on the CM-controlled loads (VCMFB) and on the fixed loads (VBP)
alter @vac[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e3 1e3
let open1k_vv = mag((v(outp) + v(outm)) / 2)
let cmfb1k_vv = mag(v(vdd) - v(vcmfb))
let vbp1k_vv = mag(v(vdd) - v(vbp))
echo "open1k_vv = $&open1k_vv"
echo "cmfb1k_vv = $&cmfb1k_vv"
echo "vbp1k_vv = $&vbp1k_vv"
ac lin 1 1e6 1e6
let open1m_vv = mag((v(outp) + v(outm)) / 2)
let cmfb1m_vv = mag(v(vdd) - v(vcmfb))
let vbp1m_vv = mag(v(vdd) - v(vbp))
echo "open1m_vv = $&open1m_vv"
echo "cmfb1m_vv = $&cmfb1m_vv"
echo "vbp1m_vv = $&vbp1m_vv"
.endc
.end
