"""p1db: output 1 dB compression at 1, 9 and 16 dB gain, 1 MHz, from a staircase of input levels."""

import math
import re

import numpy as np

from vgasim import (VCM, SimulationError, command, folder, gain_curve, read_wrdata, run, testbench,
                    vc_for_gain)

from measure.thd import harmonic_amplitudes

TARGETS_DB = (1, 9, 16)
FREQUENCY = 1e6

# staircase of output levels, differential peak to peak, after one small step for the linear gain
REFERENCE_VPP = 0.1
FIRST_VPP = 0.6
STEP_DB = 0.5
STEPS = 24

# each step settles for one cycle and is measured over the next two
SETTLE_CYCLES = 1
MEASURE_CYCLES = 2

# staircases a gain before the search gives up, each one starting where the last ended
MOST_RUNS = 3


def output_levels(first_vpp, steps=STEPS):
    return first_vpp * 10 ** (STEP_DB * np.arange(steps) / 20)


def sources(amplitudes):
    """Input sources for a staircase of differential peak amplitudes, one whole-cycle step each.

    Each step adds a sine that starts at its own zero crossing, so the sum is a sine whose
    amplitude steps without a jump in level.
    """
    cycle = (SETTLE_CYCLES + MEASURE_CYCLES) / FREQUENCY
    lines = []
    for side, sign in (("p", 1), ("m", -1)):
        previous = 0.0
        node = "0"
        for index, amplitude in enumerate(amplitudes):
            last = index == len(amplitudes) - 1
            top = f"in{side}s" if last else f"st{side}{index}"
            level = VCM if index == 0 else 0
            step = sign * (amplitude - previous) / 2
            lines.append(f"vst{side}{index} {top} {node} sin({level} {step:.9g} {FREQUENCY:g} {index * cycle:.9g})")
            previous, node = amplitude, top
    return "\n".join(lines) + "\n"


def staircase_deck(vc, amplitudes):
    """The VGA's bench with the staircase in place of its input sine."""
    deck = testbench(vc)
    deck, count = re.subn(r"^vinp inps 0 .*\n^vinm inms 0 .*\n", sources(amplitudes), deck, flags=re.M)
    if count != 1:
        raise SimulationError("the VGA's bench has no input sine pair to replace")
    return deck


def fundamentals(time, signal, count):
    """Amplitude at FREQUENCY of each step of a staircase, over its measured cycles."""
    cycle = 1 / FREQUENCY
    step = (SETTLE_CYCLES + MEASURE_CYCLES) * cycle
    if time[-1] < count * step - 1e-3 * cycle:
        raise ValueError(f"the record ends at {time[-1]:g} s, before the last of {count} steps")
    found = []
    for index in range(count):
        begin = index * step + SETTLE_CYCLES * cycle
        end = begin + MEASURE_CYCLES * cycle
        inside = np.flatnonzero((time >= begin) & (time <= end))
        if inside.size < 2:
            raise ValueError(f"step {index} holds no samples")
        # one sample either side, so the window spans its whole cycles
        window = slice(max(inside[0] - 1, 0), min(inside[-1] + 2, time.size))
        found.append(harmonic_amplitudes(time[window], signal[window], FREQUENCY, harmonics=3)[0])
    return np.array(found)


def compression_point(inputs, outputs):
    """Output amplitude where the gain has fallen 1 dB below the first step's, or None if it never does.

    The crossing is interpolated in the log of the input between the two steps either side of it.
    """
    inputs = np.asarray(inputs, float)
    outputs = np.asarray(outputs, float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 3:
        raise ValueError("a staircase needs inputs and outputs of one length, at least 3 steps")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("a staircase holds a value that is not a number")
    if np.any(inputs <= 0) or np.any(outputs <= 0):
        raise ValueError("a staircase holds an amplitude that is not positive")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("a staircase's input must rise")

    change = 20 * np.log10(outputs / inputs / (outputs[0] / inputs[0]))
    below = np.flatnonzero(change[1:] <= -1)
    if below.size == 0:
        return None
    index = below[0] + 1
    if index == 1:
        raise ValueError("the gain has fallen 1 dB at the first step above the reference")
    share = (-1 - change[index - 1]) / (change[index] - change[index - 1])
    level = math.exp(math.log(inputs[index - 1]) + share * math.log(inputs[index] / inputs[index - 1]))
    return level * outputs[0] / inputs[0] * 10 ** (-1 / 20)


def staircase(vc, amplitudes, name):
    """Output fundamental of each step of one transient, differential peak."""
    cycle = 1 / FREQUENCY
    stop = len(amplitudes) * (SETTLE_CYCLES + MEASURE_CYCLES) * cycle
    control = [f"tran {cycle / 200:g} {stop:g} 0 {cycle / 200:g}", f"wrdata {name} v(outp) v(outm)"]
    run(name, staircase_deck(vc, amplitudes), "\n".join(control))
    return read_staircase(folder() / name, len(amplitudes))


def read_staircase(path, count):
    time, outp, outm = read_wrdata(path, [0, 1, 3])
    return fundamentals(time, outp - outm, count)


def spread_db(points):
    """Highest over lowest compression point in dB."""
    values = np.asarray(list(points), float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("a spread needs at least two positive compression points")
    return 20 * math.log10(values.max() / values.min())


def p1db(vc, gain_db, label=None):
    """Output 1 dB compression point (differential, peak to peak) at one VC; at most MOST_RUNS runs."""
    label = label or f"{gain_db:g}"
    gain = 10 ** (gain_db / 20)
    first = FIRST_VPP
    for attempt in range(MOST_RUNS):
        levels = np.concatenate([[REFERENCE_VPP], output_levels(first)])
        inputs = levels / gain / 2
        outputs = staircase(vc, inputs, f"p1db{label}_{attempt}")
        for level, output in zip(levels, outputs):
            print(f"# vc {vc:.4f} aimed {level * 1e3:.0f} mVpp: output {2e3 * output:.1f} mVpp")
        found = compression_point(inputs, outputs)
        if found is not None:
            return 2 * found
        first = levels[-1] * 10 ** (STEP_DB / 20)
    raise SimulationError(f"no 1 dB compression below {2e3 * outputs[-1]:.0f} mVpp at VC = {vc:.3f} V "
                          f"in {MOST_RUNS} staircases")


def main():
    levels, gain = gain_curve()
    points = {}
    for target in TARGETS_DB:
        vc = vc_for_gain(levels, gain, target)
        print(f"vc{target} = {vc:.4f}")
        points[target] = p1db(vc, target) * 1e3
        print(f"p1db{target}_mvpp = {points[target]:.1f}")
    print(f"p1db_spread_db = {spread_db(points.values()):.3f}")


if __name__ == "__main__":
    command(main, "p1db")
