"""model: the behavioural model's parameters from the block benches, and its gain against the transistors."""

import math
import re
from pathlib import Path

import numpy as np

import noise_post
from noise import CONTROL as NOISE_CONTROL
from vgasim import (ROOT, VC_HIGH, VC_LOW, SimulationError, command, environment, folder, gain_curve, listed,
                    run, testbench, without_includes)

from model import fit
from model.vga import Curve, Family, Model, ModelError, Parameters, steering, thermal_voltage

BLOCKS = ROOT / "benches" / "blocks"
PARAMETERS = "model_parameters.json"

# vectors that each block's DC sweep leaves for the model
CURVES = {"gm12": "v(idif)", "gm34": "v(idif)", "quad": "v(aii)", "ctrl": "v(vd)"}

# VC of the output bench's curves; its noise run is at the highest
OUTPUT_VC = (0.75, 0.85, 0.95, 1.05, 1.15, 1.25, 1.35, 1.45, 1.55)
NOISE_VC = 1.55

# noise groups of the output bench; the rest of the output node goes with Gm56
NOISE_GROUPS = {"in12": "xgm12.", "in34": "xgm34.", "inquad": "xquad."}

# tail steps of the quad bench's split readings
SPLIT_STEP = 0.27

THD_LEVEL_VPP = 0.4

# gains at which the output 1 dB compression point is compared, the specification's range
OCP_GAINS_DB = np.arange(1, 17)

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def block(name):
    """Run a block deck as signoff would, with its cells from the listed netlist or their schematics.

    Its DC sweep moves into a control section, so that the curve can be written out.
    """
    lines = (BLOCKS / f"{name}.sp").read_text().splitlines()
    body = [f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    sweep = None
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            cell = Path(words[1]).stem
            if not listed(cell):
                body.append(without_includes(cell))
        elif keyword == ".param" and words[1].lower().startswith("vdd"):
            continue
        elif keyword == ".dc":
            sweep = " ".join(words[1:])
        elif keyword != ".end":
            body.append(line)
    control = None
    if name in CURVES:
        if sweep is None:
            raise SimulationError(f"the {name} bench has no DC sweep")
        control = f"dc {sweep}\nwrdata {name}_curve.dat {CURVES[name]}"
    log = run(f"block_{name}", "\n".join(body), control)

    figures = {}
    for key, value in MEASURE.findall(log):
        try:
            figures[key.lower()] = float(value)
        except ValueError:
            pass
    return figures


def need(figures, block_name, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"the {block_name} bench printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def curve(name, scale=1.0):
    path = folder() / name
    if not path.is_file():
        raise SimulationError(f"{name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise SimulationError(f"{name} is garbled") from None
    if data.shape[1] < 2 or len(data) < 3 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{name} is garbled")
    return data[:, 0], data[:, 1] * scale


def block_noise(admittance, aii_at_noise):
    """Difference-current densities of each block at the output node, from the output bench's .noise."""
    data = noise_post.read_raw(folder() / "output_noise.raw")
    if abs(data.get("frequency", 0) - 2e6) > 1:
        raise SimulationError("the output bench's noise run is not at 2 MHz")
    powers = {name: 0.0 for name in NOISE_GROUPS}
    rest = 0.0
    for name, value in noise_post.device_totals(data).items():
        path = re.sub(r"^onoise[._]([a-z]\.)?", "", name)
        group = next((group for group, prefix in NOISE_GROUPS.items() if path.startswith(prefix)), None)
        if group:
            powers[group] += value ** 2
        else:
            rest += value ** 2
    if not all(powers.values()) or not rest:
        raise SimulationError("the output bench's noise run has a block with no noise")
    densities = {name: math.sqrt(power) * admittance for name, power in powers.items()}
    densities["in34"] /= abs(aii_at_noise)
    densities["in56"] = math.sqrt(rest) * admittance
    return densities


def parameters():
    """Every parameter of the model from the block benches at this corner."""
    gm12 = block("gm12")
    gm34 = block("gm34")
    quad = block("quad")
    block("ctrl")
    gm56 = block("gm56")
    output = block("output")
    temp_c = float(environment("SIGNOFF_TEMP"))
    ut = thermal_voltage(temp_c)

    gm12_curve = curve("gm12_curve.dat", 1e-6)
    gm34_curve = curve("gm34_curve.dat", 1e-6)
    ctrl_curve = curve("ctrl_curve.dat")
    n, ic, misfit = fit.steering_law(*curve("quad_curve.dat"), ut)
    print(f"steering_misfit = {misfit:.5f}")

    low, nominal, high, small = need(quad, "quad", ["aii_09_low", "aii_09_nom", "aii_09_high", "aii_09_ss"])
    (i34_ua,) = need(gm34, "gm34", ["itail_ua"])
    (drawn_pf,) = need(gm56, "gm56", ["cout_drawn_pf"])
    gout_ms, cout_pf = need(output, "output", ["gout2meg_ms", "cout2meg_pf"])

    # output node across VC; the bench's floating source carries its current into one output and
    # out of the other, so the difference current is twice the source's
    rows = [curve(f"output_{vc:.2f}") for vc in OUTPUT_VC]
    current = rows[0][0]
    if any(len(row[0]) != len(current) or np.any(row[0] != current) for row in rows):
        raise SimulationError("the output bench's curves are not on one current grid")
    family = Family(np.array(OUTPUT_VC), 2 * current, np.array([row[1] for row in rows]))

    # the quad's part of Gout, with Aii from the law just fitted
    def steer(vc):
        return steering(np.interp(vc, *ctrl_curve), n, ic, ut)

    slopes = [fit.slope(row[1], 2 * current) for row in rows]
    gfix, gquad, misfit = fit.output_conductance(steer(np.array(OUTPUT_VC)), np.array(slopes))
    print(f"gout_misfit_us = {misfit * 1e6:.4f}")

    admittance = abs(gout_ms * 1e-3 + 2j * math.pi * 2e6 * cout_pf * 1e-12)
    noise = block_noise(admittance, float(steer(NOISE_VC)))

    return Parameters(
        temp_c=temp_c,
        g12_s=fit.slope(*gm12_curve),
        g34_s=fit.slope(*gm34_curve),
        i34_a=i34_ua * 1e-6,
        n=n,
        ic=ic,
        split_curvature=fit.split_curvature(low, nominal, high, SPLIT_STEP, small),
        gfix_s=gfix,
        gquad_s=gquad,
        cout_f=drawn_pf * 1e-12,
        noise_hz=2e6,
        gm12=Curve(*gm12_curve),
        gm34=Curve(*gm34_curve),
        ctrl=Curve(*ctrl_curve),
        output=family,
        **noise)


def vc_for(model, target_db):
    levels = np.linspace(VC_LOW, VC_HIGH, 801)
    gain = model.gain_db(levels)
    if np.any(np.diff(gain) <= 0) or not gain[0] <= target_db <= gain[-1]:
        raise ModelError(f"the model does not reach {target_db} dB monotonically inside the pin range")
    return float(np.interp(target_db, gain, levels))


def transistor_noise():
    """Input-referred noise at 2 MHz and the highest gain on the whole VGA, core as listed."""
    log = run("noise", testbench(VC_HIGH, noise=True), NOISE_CONTROL)
    found = re.search(r"^vn_nv = (\S+)$", log, re.M)
    if not found:
        raise SimulationError("the noise run printed no vn_nv")
    return float(found.group(1))


def main():
    values = parameters()
    values.save(folder() / PARAMETERS)
    model = Model(Parameters.load(folder() / PARAMETERS))

    # gain against the transistors
    levels, transistor = gain_curve(step=0.01)
    predicted = model.gain_db(levels, 1e6)
    error = np.abs(predicted - transistor)
    print(f"gain_error_db = {error.max():.4f}")
    print(f"gain_error_vc_v = {levels[error.argmax()]:.3f}")
    print(f"low_db = {predicted[0]:.3f}")
    print(f"high_db = {predicted[-1]:.3f}")
    print(f"transistor_low_db = {transistor[0]:.3f}")
    print(f"transistor_high_db = {transistor[-1]:.3f}")

    # the model's own figures
    print(f"g12_ms = {values.g12_s * 1e3:.4f}")
    print(f"g34_ms = {values.g34_s * 1e3:.4f}")
    print(f"n = {values.n:.4f}")
    print(f"ic = {values.ic:.4f}")
    print(f"gout_vcm_ms = {float(model.gout(1.15)) * 1e3:.4f}")
    print(f"cout_pf = {values.cout_f * 1e12:.4f}")
    for target in (1, 9, 16):
        print(f"bw{target}_mhz = {float(model.bandwidth(vc_for(model, target))) / 1e6:.3f}")
    print(f"noise_nv = {float(model.noise(VC_HIGH)) * 1e9:.3f}")
    print(f"noise_transistor_nv = {transistor_noise():.3f}")

    # THD at the specification's swing, beside the thd bench's gains
    for target in (0, 9, 16):
        harmonics = model.harmonics(THD_LEVEL_VPP / 2 / 10 ** (target / 20), vc_for(model, target))
        print(f"thd{target}_pct = {100 * np.sqrt(np.sum(harmonics[1:] ** 2)) / harmonics[0]:.4f}")

    # output 1 dB compression across the specification's gain range
    points = {target: model.ocp1db(vc_for(model, target)) for target in OCP_GAINS_DB}
    missing = [f"{target} dB" for target, value in points.items() if value is None]
    if missing:
        print(f"model: no 1 dB compression inside the block curves at {', '.join(missing)}; "
              "ocp1db_spread_db is not printed")
        return
    levels_mvpp = np.array(list(points.values())) * 2e3
    print(f"ocp1db_min_mvpp = {levels_mvpp.min():.1f}")
    print(f"ocp1db_max_mvpp = {levels_mvpp.max():.1f}")
    print(f"ocp1db_spread_db = {20 * math.log10(levels_mvpp.max() / levels_mvpp.min()):.3f}")


if __name__ == "__main__":
    command(main, "model")
