* pd: power-down current and outputs, wake-up with 25 mV in at VC = VCM, node excursions and a code change
.include ../netlist/vga.spice
.param vdd=1.8
.param code11=0
.param slow=0
.param edge={1n + slow*(1u - 1n)}

* supply, references and control; the reference has its own source, so vdd carries the VGA alone
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vcm vcm 0 1.15
vcs vcs 0 1.15
rc vcs vc 1k

* code 00 or 11 through the cycle, then 11 from 12 us
vb1 b1 0 pwl(0 {code11*vdd} 12u {code11*vdd} 12.001u {vdd})
vb0 b0 0 pwl(0 {code11*vdd} 12u {code11*vdd} 12.001u {vdd})

* PD rises at 1 us and falls at 5 us
vpds pds 0 pwl(0 0 1u 0 {1u+edge} {vdd} 5u {vdd} {5u+edge} 0)
rpd pds pd 1k

* input, 25 mV differential, 100 ohm a side
vinp inps 0 1.1625
vinm inms 0 1.1375
rinp inps inp 100
rinm inms inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

bidd idd 0 v={-i(vdd)*1e6}
biref irefs 0 v={-i(vref)*1e6}
bvod vod 0 v={(v(outp)-v(outm))*1e3}

* every node with a junction, and the gates that the bias or the outputs drive
.save v(outp) v(outm) v(idd) v(irefs) v(vod) v(iref) v(vdd)
+ v(xdut.pdb) v(xdut.vctrlp) v(xdut.vctrlm) v(xdut.vsense) v(xdut.vcmfb) v(xdut.vbn) v(xdut.vbp) v(xdut.vq)
+ v(xdut.hold) v(xdut.xgm12.s1) v(xdut.xgm12.s2) v(xdut.xcore.sa) v(xdut.xcore.sb)
+ v(xdut.xcore.xgm34.s3) v(xdut.xcore.xgm34.s4) v(xdut.xcore.xgm56.s5) v(xdut.xcore.xgm56.s6)
+ v(xdut.xcmfb.vref) v(xdut.xcmfb.tail) v(xdut.xcmfb.well) v(xdut.xcmfb.x) v(xdut.xbias.vr) v(xdut.xbias.c0) v(xdut.xbias.c1)
+ v(xdut.xbias.c2) v(xdut.xbias.c3) v(xdut.xbias.cn) v(xdut.xbias.vbt) v(xdut.xbias.dn) v(xdut.xbias.vbq)
+ v(xdut.xbias.y) v(xdut.xbias.x) v(xdut.xbias.enable) v(xdut.xctrl.sc1) v(xdut.xctrl.sc2)
+ v(xdut.xbank.n0p) v(xdut.xbank.n0m) v(xdut.xbank.n1p) v(xdut.xbank.n1m)
.tran 2n 13u 0 2n

* benches/pd_post.py reads pd.dat for the wake-up and one envelope file a run for the excursions
.control
set diffusion = ( outp outm iref xdut.pdb xdut.vctrlp xdut.vctrlm xdut.vcmfb xdut.vbn xdut.vbp xdut.vq xdut.hold
+ xdut.xgm12.s1 xdut.xgm12.s2 xdut.xcore.sa xdut.xcore.sb xdut.xcore.xgm34.s3 xdut.xcore.xgm34.s4
+ xdut.xcore.xgm56.s5 xdut.xcore.xgm56.s6 xdut.xcmfb.vref xdut.xcmfb.tail xdut.xcmfb.well xdut.xcmfb.x xdut.xbias.vr
+ xdut.xbias.c0 xdut.xbias.c1 xdut.xbias.c2 xdut.xbias.c3 xdut.xbias.cn xdut.xbias.vbt xdut.xbias.dn
+ xdut.xbias.vbq xdut.xbias.y xdut.xbias.x xdut.xbias.enable xdut.xctrl.sc1 xdut.xctrl.sc2
+ xdut.xbank.n0p xdut.xbank.n0m xdut.xbank.n1p xdut.xbank.n1m )
set gates = ( outp outm iref xdut.pdb xdut.vctrlp xdut.vctrlm xdut.vsense xdut.vcmfb xdut.vbn xdut.vbp xdut.vq
+ xdut.hold xdut.xcmfb.vref xdut.xcmfb.x xdut.xbias.vr xdut.xbias.vbt xdut.xbias.dn xdut.xbias.vbq
+ xdut.xbias.enable )

foreach code11 0 1
foreach slow 0 1
  alterparam code11=$code11
  alterparam slow=$slow
  reset
  run
  if $code11 = 0
    set bits = code00
  else
    set bits = code11
  end
  if $slow = 0
    set edge = fast
  else
    set edge = slow
  end
  if $code11 = 0 & $slow = 0
    meas tran idd_pd_ua avg v(idd) from=4u to=5u
    meas tran iref_pd_ua avg v(irefs) from=4u to=5u
    meas tran outp_pd_v avg v(outp) from=4u to=5u
    meas tran outm_pd_v avg v(outm) from=4u to=5u
    meas tran vod_pd_mv avg v(vod) from=4u to=5u
    meas tran iref_pin_pd_v avg v(iref) from=4u to=5u
    meas tran idd_on_ua avg v(idd) from=0.5u to=1u
    wrdata pd.dat v(outp) v(outm)
  end

  * lowest and highest junction, highest gate, and the error amplifier's pair over its well
  let low = v(outp)
  let high = v(outp)
  foreach node $diffusion
    let low = (low + v($node) - abs(low - v($node))) / 2
    let high = (high + v($node) + abs(high - v($node))) / 2
  end
  let gate = v(outp)
  foreach node $gates
    let gate = (gate + v($node) + abs(gate - v($node))) / 2
  end
  let drain = (v(xdut.xcmfb.x) + v(xdut.vcmfb) + abs(v(xdut.xcmfb.x) - v(xdut.vcmfb))) / 2
  let drain = (drain + v(xdut.xcmfb.tail) + abs(drain - v(xdut.xcmfb.tail))) / 2
  let well = drain - v(xdut.xcmfb.well)
  wrdata pd_{$bits}_{$edge} v(outp) v(outm) v(vdd) low high gate well
end
end
.endc
.end
