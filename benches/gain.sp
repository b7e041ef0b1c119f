* gain: gain at 1 MHz over VC
.include ../netlist/vga.spice
.param vdd=1.8

* supply, references and control
vdd vdd 0 {vdd}
vcm vcm 0 1.15
iref vdd iref 20u
vb1 b1 0 0
vb0 b0 0 0
vpd pd 0 0
vcs vcs 0 1.15
rc vcs vc 1k

* input, 100 ohm a side
vinp inps 0 1.15 ac 0.5
vinm inms 0 1.15 ac -0.5
rinp inps inp 100
rinm inms inm 100

* ADC load
clp outp 0 1p
clm outm 0 1p

xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 vga

.control
* VC from 0.65 to 1.65 V; the specified range is 0.75 to 1.55 V (points 2 to 18)
let points = 21
let vcs_v = 0.65 + 0.05 * vector(21)
let gain = vector(21)
let index = 0
while index < points
  let level = vcs_v[index]
  alter vcs dc = $&level
  ac lin 1 1e6 1e6
  let gain[index] = db(mag(v(outp) - v(outm)) / mag(v(inp) - v(inm)))
  let index = index + 1
end

* lowest and highest gain inside the pin range
let inside = gain[2,18]
let low = vecmin(inside)
let high = vecmax(inside)
echo "low_db = $&low"
echo "high_db = $&high"

* 10% to 90% of the dB range, by linear interpolation on the rising curve
let span = high - low
let lower = low + 0.1 * span
let upper = low + 0.9 * span
let index = 2
let vc_lower = 0
let vc_upper = 0
while index < 18
  let a = gain[index]
  let b = gain[index + 1]
  if (a <= lower) & (b > lower)
    let vc_lower = vcs_v[index] + 0.05 * (lower - a) / (b - a)
  end
  if (a <= upper) & (b > upper)
    let vc_upper = vcs_v[index] + 0.05 * (upper - a) / (b - a)
  end
  let index = index + 1
end
let vc_span = vc_upper - vc_lower
if (vc_lower = 0) | (vc_upper = 0)
  echo "Error: the gain curve does not cross 10% and 90% of its range"
else
  echo "vc_span_v = $&vc_span"
end

* beyond the pin range: bounded and monotonic over the whole sweep
let rising = 1
let index = 0
while index < 20
  if gain[index + 1] < gain[index] - 0.01
    let rising = 0
  end
  let index = index + 1
end
let below = gain[0]
let above = gain[20]
echo "monotonic = $&rising"
echo "gain065_db = $&below"
echo "gain165_db = $&above"

* 0 dB inside the pin range, judged in its own figure so that the others stay measurable
let zero_reached = 0
let vc_zero = 0
let index = 2
while index < 18
  let a = gain[index]
  let b = gain[index + 1]
  if (a <= 0) & (b > 0)
    let zero_reached = 1
    let vc_zero = vcs_v[index] + 0.05 * (0 - a) / (b - a)
  end
  let index = index + 1
end
echo "zero_reached = $&zero_reached"
if zero_reached = 1
  echo "vc0 = $&vc_zero"
end
.endc
.end
