"""bw: -3 dB bandwidth at 1, 9 and 16 dB gain, widest code, and the bandwidth code's effect."""

import numpy as np
from vgasim import VC_HIGH, VC_LOW, command, folder, gain_curve, read_wrdata, run, testbench, vc_for_gain

from measure.bandwidth import bandwidth, ratio

TARGETS_DB = (1, 9, 16)

# code 00 across the whole pin range, 0.1 V apart
PIN_LEVELS = np.round(np.linspace(VC_LOW, VC_HIGH, 9), 4)


def response(vc, b1=0, b0=0):
    name = f"ac_{vc:.4f}_{b1}{b0}"
    control = ["ac dec 50 1e5 1e9", f"wrdata {name}.dat mag(v(outp) - v(outm))"]
    run(name, testbench(vc, b1=b1, b0=b0, ac=True), "\n".join(control))
    frequency, magnitude = read_wrdata(folder() / f"{name}.dat", [0, 1])
    return frequency, magnitude


def main():
    levels, gain = gain_curve()
    found = {}
    for target in TARGETS_DB:
        vc = vc_for_gain(levels, gain, target)
        frequency, magnitude = response(vc)
        found[target] = bandwidth(frequency, magnitude) / 1e6
        print(f"vc{target} = {vc:.4f}")
        print(f"bw{target}_mhz = {found[target]:.4f}")
    print(f"ratio = {ratio(list(found.values())):.4f}")

    # every code at the 9 dB setting; the bank must step as drawn
    vc = vc_for_gain(levels, gain, 9)
    codes = {}
    for b1, b0 in ((0, 0), (0, 1), (1, 0), (1, 1)):
        frequency, magnitude = response(vc, b1, b0)
        codes[f"{b1}{b0}"] = bandwidth(frequency, magnitude) / 1e6
        print(f"bw_code{b1}{b0}_mhz = {codes[f'{b1}{b0}']:.4f}")
    for code in ("01", "10", "11"):
        print(f"code{code}_ratio = {codes[code] / codes['00']:.4f}")

    pins = [bandwidth(*response(float(vc))) / 1e6 for vc in PIN_LEVELS]
    print(f"bw_pins_low_mhz = {min(pins):.4f}")
    print(f"bw_pins_high_mhz = {max(pins):.4f}")
    print(f"ratio_pins = {ratio(pins):.4f}")


if __name__ == "__main__":
    command(main, "bw")
