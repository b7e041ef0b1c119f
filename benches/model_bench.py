"""model: the behavioural model's parameters from the block benches, and its differences from the transistors."""

import math
import re
from pathlib import Path

import numpy as np

import noise_post
import p1db
from bw import response
from curves import listed_cells, without_core
from vgasim import (ROOT, VC_HIGH, VC_LOW, VCM, SimulationError, command, environment, folder, gain_curve, listed,
                    read_wrdata, run, testbench, vc_for_gain, without_includes)

from measure.bandwidth import bandwidth
from model import fit
from model.vga import (CODES, Curve, Drive, Family, Model, ModelError, Parameters, Spectrum, steering,
                       thermal_voltage)

BLOCKS = ROOT / "benches" / "blocks"
CONDITIONS = BLOCKS / "conditions.spice"
PARAMETERS = "model_parameters.json"

# vectors that each block's DC sweep leaves for the model
CURVES = {"gm12": "v(idif)", "gm34": "v(idif)", "quad": "v(aii)", "ctrl": "v(vd)"}

# noise groups of the output bench; the rest of the output node goes with Gm56
NOISE_GROUPS = {"in12": "xgm12.", "in34": "xgm34.", "inquad": "xquad."}

THD_LEVEL_VPP = 0.4

# gains at which the model and the transistors are compared, and the code whose bandwidth is checked
COMPARED_DB = (1, 9, 16)
NOISE_COMPARED_DB = (1, 9)
NARROW_CODE = "11"
NARROW_GAIN_DB = 9

# noise on the whole VGA from one sweep a VC, points 1 MHz apart from 1 MHz; model_noise is taken at
# 2 MHz over NOISE_COMPARED_DB, the rows at 1 and 10 MHz over every compared gain
NOISE_SWEEP = "lin 10 1meg 10meg"
NOISE_HZ = 2e6
NOISE_ROWS = {1e6: "1mhz", 10e6: "10mhz"}

# gains at which the output 1 dB compression point is compared, the specification's range
OCP_GAINS_DB = np.arange(1, 17)

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)
PARAM = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
SHARED = ("vc_first", "vc_step", "vc_count", "steer_first", "steer_step", "steer_count", "noise_vc", "noise_vc_quad")


def shared_conditions(path=CONDITIONS):
    """The .param values that the model's block decks and this bench both read."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise SimulationError(f"{path}: the shared bench conditions cannot be read") from None
    values = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        if not line.lower().startswith(".param "):
            raise SimulationError(f"{path}: not a .param line: {line!r}")
        for name, value in PARAM.findall(line[7:]):
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise SimulationError(f"{path}: {name} is not a number ({value!r})") from None
    missing = [name for name in SHARED if name not in values]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")
    for name in ("vc", "steer"):
        count = values[f"{name}_count"]
        if count != int(count) or count < 2 or values[f"{name}_step"] <= 0:
            raise SimulationError(f"{path}: the {name} points need a whole count of at least 2 and a positive step")
    return values


def vc_points(conditions, name="vc"):
    """VC points of the output curves, or with name="steer" of the quad's tables."""
    first, step, count = (conditions[f"{name}_{key}"] for key in ("first", "step", "count"))
    return np.round(first + step * np.arange(int(count)), 6)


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
        if keyword == ".include" and Path(words[1]).name == CONDITIONS.name:
            body.append(CONDITIONS.read_text())
        elif keyword == ".include":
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


def table(path):
    """A nested DC sweep's input, output level and current, as the input axis, output axis and table.

    The input is the inner sweep, so it must repeat exactly for each output level.
    """
    try:
        sweep, level, _, current = read_wrdata(path, [0, 1, 2, 3])
    except ValueError as error:
        raise SimulationError(str(error)) from None
    levels = np.unique(np.round(level, 9))
    if len(levels) < 4 or len(sweep) % len(levels):
        raise SimulationError(f"{path.name} is not a whole table of input against output level")
    inputs = sweep[:len(sweep) // len(levels)]
    shape = (len(levels), len(inputs))
    if np.any(np.abs(sweep.reshape(shape) - inputs) > 1e-9) or \
            np.any(np.abs(level.reshape(shape) - levels[:, np.newaxis]) > 1e-6):
        raise SimulationError(f"{path.name} is not a whole table of input against output level")
    return inputs, levels, current.reshape(shape).T


def drives(count):
    """Gm12's table and Gm34's through the quad at each VC point, on one grid."""
    x, y, gm12 = table(folder() / "transfer_gm12")
    quads = []
    for index in range(count):
        qx, qy, quad = table(folder() / f"transfer_quad_{index}")
        if qx.shape != x.shape or qy.shape != y.shape or np.any(qx != x) or np.any(qy != y):
            raise SimulationError("the transfer bench's tables are not on one grid")
        quads.append(quad)
    return Drive(x, y, gm12), np.array(quads)


def noise_currents(name):
    """Difference-current density of each group of the output bench's .noise against frequency, and the rest's.

    The run's input density is the output density over the node's impedance v(od) / iout, so each
    group's output density times 2 inoise / onoise is its current into one side of the node.
    """
    data = noise_post.read_sweep(folder() / name)
    frequency = np.array(data["frequency"])
    for vector in ("inoise_spectrum", "onoise_spectrum"):
        if vector not in data or min(data[vector]) <= 0:
            raise SimulationError(f"the output bench's noise run {name} has no {vector}")
    admittance = 2 * np.array(data["inoise_spectrum"]) / np.array(data["onoise_spectrum"])

    powers = {group: np.zeros_like(frequency) for group in NOISE_GROUPS}
    powers["rest"] = np.zeros_like(frequency)
    for device, values in noise_post.device_totals(data).items():
        path = re.sub(r"^onoise[._]([a-z]\.)?", "", device)
        group = next((group for group, prefix in NOISE_GROUPS.items() if path.startswith(prefix)), "rest")
        powers[group] += np.array(values) ** 2
    if not all(np.all(power > 0) for power in powers.values()):
        raise SimulationError(f"the output bench's noise run {name} has a block with no noise")
    return frequency, {group: np.sqrt(power) * admittance for group, power in powers.items()}


def block_noise(aii, aii_quad):
    """Difference-current spectra of each block at the output node.

    Gm34's noise is taken at the highest gain, where the quad passes nearly all of it, and the quad's
    partition noise at VCM, where it is largest; it is stored as its value at Aii = 0.
    """
    frequency, high = noise_currents("output_noise.raw")
    frequency_quad, middle = noise_currents("output_noise_quad.raw")
    if abs(aii_quad) >= 0.9:
        raise SimulationError(f"the quad's noise run is at Aii = {aii_quad:.3f}, not near balance")
    return {"in12": Spectrum(frequency, high["in12"]),
            "in34": Spectrum(frequency, high["in34"] / abs(aii)),
            "inquad": Spectrum(frequency_quad, middle["inquad"] / math.sqrt(1 - aii_quad ** 2)),
            "in56": Spectrum(frequency, high["rest"])}


def parameters():
    """Every parameter of the model from the block benches at this corner."""
    conditions = shared_conditions()
    points = vc_points(conditions)
    block("gm12")
    block("gm34")
    block("quad")
    block("ctrl")
    gm56 = block("gm56")
    block("output")
    block("transfer")
    bank = block("capbank")
    temp_c = float(environment("SIGNOFF_TEMP"))
    ut = thermal_voltage(temp_c)

    gm12_curve = curve("gm12_curve.dat", 1e-6)
    gm34_curve = curve("gm34_curve.dat", 1e-6)
    ctrl_curve = curve("ctrl_curve.dat")
    n, ic, misfit = fit.steering_law(*curve("quad_curve.dat"), ut)
    print(f"steering_misfit = {misfit:.5f}")

    (drawn_pf,) = need(gm56, "gm56", ["cout_drawn_pf"])
    if listed("vga"):
        drawn_pf = drawn_output_capacitance()
    bank_pf = need(bank, "capbank", [f"c{code}_pf" for code in CODES])

    # output node across VC; the bench's floating source carries its current into one output and
    # out of the other, so the difference current is twice the source's
    rows = [curve(f"output_{index}") for index in range(len(points))]
    current = rows[0][0]
    if any(len(row[0]) != len(current) or np.any(row[0] != current) for row in rows):
        raise SimulationError("the output bench's curves are not on one current grid")
    family = Family(points, 2 * current, np.array([row[1] for row in rows]))

    # the quad's part of Gout, with Aii from the law just fitted
    def steer(vc):
        return steering(np.interp(vc, *ctrl_curve), n, ic, ut)

    slopes = [fit.slope(row[1], 2 * current) for row in rows]
    gfix, gquad, misfit = fit.output_conductance(steer(points), np.array(slopes))
    print(f"gout_misfit_us = {misfit * 1e6:.4f}")

    noise = block_noise(float(steer(conditions["noise_vc"])), float(steer(conditions["noise_vc_quad"])))

    steer_points = vc_points(conditions, "steer")
    drive12, quads = drives(len(steer_points))
    return Parameters(
        temp_c=temp_c,
        g12_s=fit.slope(*gm12_curve),
        g34_s=fit.slope(*gm34_curve),
        n=n,
        ic=ic,
        gfix_s=gfix,
        gquad_s=gquad,
        cout_f=drawn_pf * 1e-12,
        **{f"bank{code}_f": value * 1e-12 for code, value in zip(CODES, bank_pf)},
        gm12=Curve(*gm12_curve),
        gm34=Curve(*gm34_curve),
        ctrl=Curve(*ctrl_curve),
        output=family,
        drive12=drive12,
        steer34=Drive(drive12.x, drive12.y, quads, steer_points),
        **noise)


def vc_for(model, target_db):
    levels = np.linspace(VC_LOW, VC_HIGH, 801)
    gain = model.gain_db(levels)
    if np.any(np.diff(gain) <= 0) or not gain[0] <= target_db <= gain[-1]:
        raise ModelError(f"the model does not reach {target_db} dB monotonically inside the pin range")
    return float(np.interp(target_db, gain, levels))


def transistor_noise(levels):
    """Input-referred noise at 1, 2 and 10 MHz on the whole VGA at each VC, with the core from its schematics.

    The specification takes noise from .noise on the schematic, so the extracted core is dropped
    from the listed cells for this run. Each VC gets one sweep, and a list of {frequency: nV/rtHz} comes back.
    """
    frequencies = sorted([NOISE_HZ, *NOISE_ROWS])
    cells = folder() / "cells_schematic_core.spice"
    cells.write_text(without_core(Path(environment("SIGNOFF_NETLIST")).read_text()))
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vcs dc={level:.6f}", f"noise v(outp,outm) vin {NOISE_SWEEP}",
                    "setplot previous", "let vn = inoise_spectrum * 1e9", "let hz = real(frequency)"]
        for frequency in frequencies:
            control += [f"let point = {round(frequency / 1e6) - 1}", "let at = hz[point]", "let density = vn[point]",
                        f'echo "vn_point {index} $&at $&density"']
    with listed_cells(cells):
        log = run("noise_vc", testbench(levels[0], noise=True, schematic_core=True), "\n".join(control))
    return noise_points(log, len(levels), frequencies)


def noise_points(log, count, frequencies):
    """Densities that the noise runs echoed, as a list of {frequency: density} by VC point."""
    found = {}
    for index, frequency, density in re.findall(r"^vn_point (\d+) (\S+) (\S+)$", log, re.M):
        try:
            found[int(index), round(float(frequency))] = float(density)
        except ValueError:
            raise SimulationError("the noise runs printed a garbled density") from None
    wanted = {(index, round(frequency)) for index in range(count) for frequency in frequencies}
    if set(found) != wanted:
        raise SimulationError(f"the noise runs printed {len(set(found) & wanted)} of {len(wanted)} densities")
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise SimulationError("the noise runs printed a density that is not a positive number")
    return [{frequency: found[index, round(frequency)] for frequency in frequencies} for index in range(count)]


def worst(differences, targets, name):
    """Largest absolute difference over the targets; a target without a finite difference fails."""
    missing = [str(target) for target in targets if not math.isfinite(differences.get(target, math.nan))]
    if missing:
        raise SimulationError(f"{name} has no difference at {', '.join(missing)} dB")
    return max(abs(differences[target]) for target in targets)


def drawn_output_capacitance():
    """Capacitance of one output node of the whole drawn VGA in pF, 1 pF load included, code 00 at
    VC = VCM, from an AC current between the outputs. Once the VGA is drawn, the block benches' copy of
    the core leaves out the other blocks' drains and every wire between the blocks."""
    body = testbench(VCM) + "iinj outm outp dc 0 ac 1\n"
    control = "ac lin 1 1meg 1meg\nlet cout = imag(2/(v(outp)-v(outm)))/(2*pi*1e6)*1e12\necho \"cout_pf = $&cout\""
    found = re.findall(r"^cout_pf = (\S+)$", run("drawn_cout", body, control), re.M)
    if len(found) != 1 or not float(found[0]) > 0:
        raise SimulationError("the whole VGA's output capacitance was not printed or is not positive")
    print(f"cout_whole_pf = {float(found[0]):.4f}")
    return float(found[0])


def transistor_bandwidth(vc, code="00"):
    frequency, magnitude = response(vc, int(code[0]), int(code[1]))
    return bandwidth(frequency, magnitude)


def percent(model, transistor):
    return 100 * (model / transistor - 1)


def decibels(model, transistor):
    return 20 * math.log10(model / transistor)


def compare(model, targets):
    """Print the model's differences from the transistors at each compared gain and at the narrowest code."""
    settings = {target: (vc, vc_for(model, target)) for target, vc in targets.items()}
    noise = transistor_noise([vc for vc, _ in settings.values()] + [VC_HIGH])
    differences = {"p1db": {}}
    noise_differences = {frequency: {} for frequency in (NOISE_HZ, *NOISE_ROWS)}
    for (target, (vc, model_vc)), density in zip(settings.items(), noise):
        print(f"vc{target} = {vc:.4f}")
        print(f"model_vc{target} = {model_vc:.4f}")
        print(f"gain{target}_diff_db = {float(model.gain_db(vc, 1e6)) - target:.4f}")

        found = transistor_bandwidth(vc) / 1e6
        ours = float(model.bandwidth(model_vc)) / 1e6
        print(f"bw{target}_mhz = {ours:.3f}")
        print(f"bw{target}_transistor_mhz = {found:.3f}")
        print(f"bw{target}_diff_pct = {percent(ours, found):.3f}")

        for frequency, by_gain in noise_differences.items():
            label = f"noise{target}" + (f"_{NOISE_ROWS[frequency]}" if frequency in NOISE_ROWS else "")
            ours = float(model.noise(model_vc, frequency)) * 1e9
            by_gain[target] = decibels(ours, density[frequency])
            print(f"{label}_nv = {ours:.3f}")
            print(f"{label}_transistor_nv = {density[frequency]:.3f}")
            print(f"{label}_diff_db = {by_gain[target]:.3f}")

        found = p1db.p1db(vc, target) * 1e3
        print(f"p1db{target}_transistor_mvpp = {found:.1f}")
        ours = model.ocp1db(model_vc)
        if ours is None:
            print(f"model: no 1 dB compression inside the block tables at {target} dB; "
                  "p1db_error_db is not printed")
            continue
        ours *= 2e3
        differences["p1db"][target] = decibels(ours, found)
        print(f"p1db{target}_mvpp = {ours:.1f}")
        print(f"p1db{target}_diff_db = {differences['p1db'][target]:.3f}")

    print(f"noise_nv = {float(model.noise(VC_HIGH, NOISE_HZ)) * 1e9:.3f}")
    print(f"noise_transistor_nv = {noise[-1][NOISE_HZ]:.3f}")
    if len(differences["p1db"]) == len(settings):
        print(f"p1db_error_db = {max(abs(value) for value in differences['p1db'].values()):.3f}")
    print(f"noise_error_db = {worst(noise_differences[NOISE_HZ], NOISE_COMPARED_DB, 'noise at 2 MHz'):.3f}")
    for frequency, suffix in NOISE_ROWS.items():
        found = worst(noise_differences[frequency], COMPARED_DB, f"noise at {frequency / 1e6:g} MHz")
        print(f"noise_{suffix}_error_db = {found:.3f}")

    # the narrowest code at 9 dB
    vc, model_vc = settings[NARROW_GAIN_DB]
    found = transistor_bandwidth(vc, NARROW_CODE) / 1e6
    ours = float(model.bandwidth(model_vc, NARROW_CODE)) / 1e6
    print(f"bw_code{NARROW_CODE}_mhz = {ours:.3f}")
    print(f"bw_code{NARROW_CODE}_transistor_mhz = {found:.3f}")
    print(f"bw_code{NARROW_CODE}_error_pct = {abs(percent(ours, found)):.3f}")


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
    for code in CODES:
        print(f"cout{code}_pf = {model.cout(code) * 1e12:.4f}")

    # differences from the transistors at 1, 9 and 16 dB, each at its own VC for the gain.
    # A transistor curve that does not rise with VC has no VC for a gain; the gain error above
    # is then the figure, and the comparisons' rows are left without one, so they fail.
    try:
        targets = {target: vc_for_gain(levels, transistor, target) for target in COMPARED_DB}
    except SimulationError as error:
        print(f"model: {error}; the comparisons at 1, 9 and 16 dB are not made")
    else:
        compare(model, targets)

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
