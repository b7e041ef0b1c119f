# Specification rows of a made-up VGA for the views record's tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog amplifier has no timing arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -20
res = "low"
cap = "low"

[[spec]]
name = "function"
figure = "function.span_db"
min = 15
unit = "dB"
about = "Gain span from lowest to highest control"

[[spec]]
name = "gain_low"
figure = "gain.low_db"
max = 1
unit = "dB"
about = "Lowest gain at 1 MHz"

[[spec]]
name = "gain_low_mc"
figure = "gain.low_db"
max = 1
unit = "dB"
about = "Lowest gain at 1 MHz, mismatch"
samples = 3

[[spec]]
name = "settling"
figure = "settle.t1pct_ns"
max = 60
unit = "ns"
about = "Settling to 1% after a lowest-to-highest gain step"

[[spec]]
name = "power"
figure = "power.mw"
max = 6
unit = "mW"
about = "Power from the 1.8 V supply and the reference current"
corners = ["tt"]
reason = "the specification holds power at typical only"

[[spec]]
name = "swing_600"
figure = "thd.swing_min_mvpp"
min = 600
unit = "mVpp"
about = "Lowest swing at 1% THD over 0, 9 and 16 dB gain"
stretch = true
