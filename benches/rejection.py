"""rejection: supply and common-mode rejection at 1 MHz at 0 dB and the highest gain, and output offset."""

import math
import re

from vgasim import VC_HIGH, SimulationError, command, gain_curve, run, testbench, vc_for_gain

FREQUENCY = 1e6
SETTINGS = ("zero", "high")
RUNS = ("differential", "common", "supply")
COLUMNS = ("in_dm", "in_cm", "supply", "out_dm", "out_cm")


def control(levels):
    """One operating point and three AC runs at each VC: differential input, common-mode input, supply."""
    lines = []
    for setting, vc in levels.items():
        lines += [f"alter vcs dc = {vc:.6f}",
                  "alter @vinp[acmag] = 0.5", "alter @vinm[acmag] = -0.5", "alter @vdd[acmag] = 0",
                  "op", "let offset = v(outp) - v(outm)", f'echo "offset {setting} $&offset"']
        excitations = {"differential": [],
                       "common": ["alter @vinm[acmag] = 0.5"],
                       "supply": ["alter @vinp[acmag] = 0", "alter @vinm[acmag] = 0", "alter @vdd[acmag] = 1"]}
        for name in RUNS:
            lines += excitations[name]
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      "let in_dm = mag(v(inp) - v(inm))", "let in_cm = mag((v(inp) + v(inm)) / 2)",
                      "let supply = mag(v(vdd))",
                      "let out_dm = mag(v(outp) - v(outm))", "let out_cm = mag((v(outp) + v(outm)) / 2)",
                      f'echo "response {setting} {name} $&in_dm $&in_cm $&supply $&out_dm $&out_cm"']
    return "\n".join(lines)


def parse(log, settings=SETTINGS):
    """Offsets and AC magnitudes from the deck's log; every setting and run must be there exactly once."""
    offsets, responses = {}, {}
    for setting, value in re.findall(r"^offset (\S+) (\S+)$", log, re.M):
        offsets.setdefault(setting, []).append(value)
    for setting, name, values in re.findall(r"^response (\S+) (\S+) (.*)$", log, re.M):
        responses.setdefault((setting, name), []).append(values.split())
    result = {}
    for setting in settings:
        found = offsets.get(setting, [])
        if len(found) != 1:
            raise SimulationError(f"{len(found)} offsets printed at the {setting} gain setting, expected 1")
        entry = {"offset": number(found[0], f"offset at {setting}")}
        for name in RUNS:
            found = responses.get((setting, name), [])
            if len(found) != 1 or len(found[0]) != len(COLUMNS):
                raise SimulationError(f"the {name} response at the {setting} gain setting is missing or garbled")
            entry[name] = {column: number(value, f"{column} of the {name} response at {setting}")
                           for column, value in zip(COLUMNS, found[0])}
        result[setting] = entry
    return result


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{what} is not finite: {text!r}")
    return value


def ratio_db(numerator, denominator):
    """20 log10 of a ratio of magnitudes; a disturbance that does not reach the output at all is infinite."""
    if numerator <= 0:
        raise SimulationError("the differential gain is zero")
    if denominator == 0:
        return math.inf
    return 20 * math.log10(numerator / denominator)


def figures(entry):
    """Gain, rejections and offset at one gain setting."""
    differential, common, supply = (entry[name] for name in RUNS)
    for name, drive, column in (("differential", differential, "in_dm"), ("common", common, "in_cm"),
                                ("supply", supply, "supply")):
        if drive[column] <= 0:
            raise SimulationError(f"the {name} run has no drive")
    gain = differential["out_dm"] / differential["in_dm"]
    supply_dm = supply["out_dm"] / supply["supply"]
    supply_cm = supply["out_cm"] / supply["supply"]
    common_dm = common["out_dm"] / common["in_cm"]
    if supply_cm <= 0:
        raise SimulationError("the supply does not reach the output common mode at all")
    return {"gain_db": ratio_db(gain, 1),
            "psrr_db": ratio_db(gain, supply_dm),
            "supply_cm_db": 20 * math.log10(supply_cm),
            "cmrr_db": ratio_db(gain, common_dm),
            "offset_mv": entry["offset"] * 1e3,
            "offset_in_mv": entry["offset"] * 1e3 / gain}


def main():
    levels, gain = gain_curve()
    settings = {"zero": vc_for_gain(levels, gain, 0), "high": VC_HIGH}
    print(f"vc0 = {settings['zero']:.4f}")
    log = run("rejection", testbench(VC_HIGH, ac=True), control(settings))
    measured = parse(log)
    for setting in SETTINGS:
        values = figures(measured[setting])
        for name in ("gain_db", "psrr_db", "supply_cm_db", "cmrr_db"):
            stem = name.removesuffix("_db")
            print(f"{stem}_{setting}_db = {values[name]:.4g}")
        print(f"cm_rejection_{setting}_db = {-values['supply_cm_db']:.4g}")

    # the input-referred offset divides by the gain at 1 MHz, within 0.01 dB of the DC gain
    high, zero = figures(measured["high"]), figures(measured["zero"])
    print(f"offset_mv = {high['offset_mv']:.6g}")
    print(f"offset_in_mv = {high['offset_in_mv']:.6g}")
    print(f"offset_zero_mv = {zero['offset_mv']:.6g}")


if __name__ == "__main__":
    command(main, "rejection")
