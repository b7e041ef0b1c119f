"""twotone: third-order intermodulation and intercept at 9 dB gain, tones at 1.0 and 1.1 MHz."""

from vgasim import command, folder, gain_curve, read_wrdata, run, testbench, vc_for_gain

from measure.intermod import intercept_dbv, two_tone

TARGET_DB = 9
FIRST, SECOND = 1.0e6, 1.1e6
OUTPUT_VPP = 0.1
SETTLE = 2e-6
PERIOD = 10e-6

# Fixed step. At tt, steps of 0.05 to 0.5 ns and reltol = 1e-5 give the same IM3 within 0.01 dB
# and the bins without a product lie near -160 dBc, so 0.2 ns leaves a wide margin below -70 dBc.
STEP = 0.2e-9


def main():
    levels, gain = gain_curve()
    vc = vc_for_gain(levels, gain, TARGET_DB)
    amplitude = OUTPUT_VPP / 2 / 10 ** (TARGET_DB / 20)

    # transient, saved from shortly before the window
    # The first saved point can fall a step after the start time, so saving begins 0.1 us
    # early and the extractor takes exactly the last period.
    name = "twotone"
    control = [f"tran {STEP} {SETTLE + PERIOD} {SETTLE - 0.1e-6} {STEP}",
               "let input = v(inp) - v(inm)", "let output = v(outp) - v(outm)",
               f"wrdata {name}.dat input output"]
    run(name, testbench(vc, amplitude, FIRST, second=SECOND), "\n".join(control))
    time, vin, vout = read_wrdata(folder() / f"{name}.dat", [0, 1, 3])

    input_dbv, _ = two_tone(time, vin, FIRST, SECOND, PERIOD)
    output_dbv, im3_dbv = two_tone(time, vout, FIRST, SECOND, PERIOD)
    gain_db = output_dbv - input_dbv
    iip3_dbv = intercept_dbv(input_dbv, output_dbv, im3_dbv)
    print(f"vc_v = {vc:.4f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"input_dbv = {input_dbv:.3f}")
    print(f"output_dbv = {output_dbv:.3f}")
    print(f"im3_dbc = {output_dbv - im3_dbv:.2f}")
    print(f"iip3_dbv = {iip3_dbv:.2f}")
    print(f"oip3_dbv = {iip3_dbv + gain_db:.2f}")


if __name__ == "__main__":
    command(main, "twotone")
