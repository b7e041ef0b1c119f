* cmloop: output common-mode loop gain, broken at the error amplifier's VSENSE input
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control
vdd vdd 0 {vdd}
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

* the top level, wired as in vga but with VSENSE split into a return and an injection side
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

.csparam supply={vdd}

.control
let pm = vector(4)
let fc = vector(4)
let code = 0
foreach high1 0 1
 foreach high0 0 1
  let b1 = $high1 * supply
  let b0 = $high0 * supply
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  ac dec 40 1e4 1e10
  let loop = -v(vret)/v(vinj)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac cross when mag=0 fall=1
  meas ac phase_cross find phase when mag=0 fall=1
  let fc[code] = cross
  let pm[code] = 180 + phase_cross
  let code = code + 1
 end
end
let pm00 = pm[0]
let pm01 = pm[1]
let pm10 = pm[2]
let pm11 = pm[3]
let fc00 = fc[0]/1e6
let pm_worst = vecmin(pm)
echo "pm00_deg = $&pm00"
echo "pm01_deg = $&pm01"
echo "pm10_deg = $&pm10"
echo "pm11_deg = $&pm11"
echo "fc00_mhz = $&fc00"
echo "pm_deg = $&pm_worst"
.endc
.end
