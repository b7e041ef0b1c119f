# A made-up VGA with its top cell drawn, for the views record's tests
include = "tests/cases/views/views.limits.toml"

[library]
cells = ["vga", "vga_gm12"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "vga"
layout = "build/layout/vga.gds"
parasitics = "c"
extracted = "build/extracted/vga.merged.spice"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
post = "python3 benches/settle_post.py"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "thd"
command = "PYTHONPATH=$PWD python3 benches/thd.py"
cell = ["vga", "vga_gm12"]

[[bench]]
name = "gm56"
deck = "benches/blocks/gm56.sp"

[[bench]]
name = "steps"
deck = "benches/steps.sp"
post = "python3 benches/steps_post.py"

[[spec]]
name = "output_cm"
figure = "gm56.vocm_v"
min = 1.10
max = 1.20
unit = "V"
about = "Output common mode with its loop closed, at 1.71 and 1.89 V"
at = {vdd = [1.71, 1.89]}

[[spec]]
name = "gain_zero_mc"
figure = "gain.zero_reached"
min = 0.9
about = "0 dB is reached with VC inside the pin range, mismatch at slow and hot"
samples = 3
statistic = "mean"
corners = ["ss_hot"]
reason = "slow and hot is where the low end of the gain range is tightest"

[[spec]]
name = "step_low_mid"
figure = "steps.t1pct_low_mid_ns"
max = 60
unit = "ns"
about = "Settling to 1% after a gain step from VC = 0.75 V to VCM"

[[fault]]
patch = "tests/faults/bank_bits_swapped.patch"
fails = "spec:gain_low"
