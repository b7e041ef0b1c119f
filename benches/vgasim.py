"""ngspice runs of the whole VGA for the command benches (bw, thd)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.io import read_wrdata  # noqa: E402

VC_LOW, VC_HIGH = 0.75, 1.55
VCM = 1.15


class SimulationError(RuntimeError):
    pass


def command(main, name):
    """Run a command bench's main; a failed simulation or measurement exits non-zero, as signoff requires."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def folder():
    return Path(environment("SIGNOFF_DIR"))


def supply():
    return float(environment("SIGNOFF_VDD"))


def without_includes(name):
    lines = (ROOT / "netlist" / f"{name}.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def listed(cell):
    """True when the cells that signoff hands over ($SIGNOFF_NETLIST) define this subcircuit."""
    path = Path(environment("SIGNOFF_NETLIST"))
    if not path.is_file():
        raise SimulationError(f"the listed cells are missing: {path} is not a file")
    text = path.read_text()
    return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.I | re.M) is not None


def upper_levels(schematic_core=False):
    """The levels above the leaf cells, less their .include lines, and the name of the top subcircuit.

    Once the whole VGA is drawn it comes extracted from the listed cells. With schematic_core the
    VGA is built from its schematics instead, under its own name so that it cannot meet a listed
    extraction, and device probes such as @m...[vdsat] exist.
    """
    if not schematic_core and listed("vga"):
        return "", "vga"
    text = ""
    if schematic_core:
        if listed("vga_core"):
            raise SimulationError("vga_core is among the listed cells; a schematic core would be ignored")
        text += "".join(without_includes(name) for name in ("vga_gm34", "vga_quad", "vga_gm56"))
    if schematic_core or not listed("vga_core"):
        text += without_includes("vga_core")
    top = "vga_schematic" if schematic_core else "vga"
    vga = re.sub(r"^(\.subckt|\.ends)\s+vga\b", rf"\1 {top}", without_includes("vga"), flags=re.I | re.M)
    return text + vga, top


def testbench(vc, amplitude=0.0, frequency=1e6, b1=0, b0=0, ac=False, schematic_core=False, noise=False,
              second=None):
    """The VGA with its bench around it: source and load as in every top-level bench.

    With noise, one source in series with INP carries the input, so that inoise is referred to
    the differential input, and the source resistors are noiseless to leave only the VGA.
    With second, a tone of the same amplitude at that frequency is added in series with the first.
    """
    vdd = supply()
    half = amplitude / 2
    if noise:
        inputs = "vin inps vcm dc 0 ac 1\nrinp inps inp 100 noisy=0\nrinm vcm inm 100 noisy=0\n"
    elif ac:
        inputs = (f"vinp inps 0 {VCM} ac 0.5\nvinm inms 0 {VCM} ac -0.5\n"
                  "rinp inps inp 100\nrinm inms inm 100\n")
    elif second is None:
        inputs = (f"vinp inps 0 sin({VCM} {half} {frequency})\nvinm inms 0 sin({VCM} {-half} {frequency})\n"
                  "rinp inps inp 100\nrinm inms inm 100\n")
    else:
        inputs = (f"vinp inpa 0 sin({VCM} {half} {frequency})\nvinm inma 0 sin({VCM} {-half} {frequency})\n"
                  f"vinp2 inps inpa sin(0 {half} {second})\nvinm2 inms inma sin(0 {-half} {second})\n"
                  "rinp inps inp 100\nrinm inms inm 100\n")
    levels, top = upper_levels(schematic_core)
    return f"""
.include {environment('SIGNOFF_HEADER')}
.include {environment('SIGNOFF_NETLIST')}
{levels}
vdd vdd 0 {vdd}
vcm vcm 0 {VCM}
iref vdd iref 20u
vb1 b1 0 {b1 * vdd}
vb0 b0 0 {b0 * vdd}
vpd pd 0 0
vcs vcs 0 {vc}
rc vcs vc 1k
{inputs}clp outp 0 1p
clm outm 0 1p
xdut inp inm outp outm vc vcm iref b1 b0 pd vdd 0 {top}
"""


ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|singular matrix|simulation\(s\) aborted|no such vector", re.I | re.M)


def run(name, body, control=None):
    """Write and run one deck in the run folder; return the log, or raise on any ngspice error.

    Without control the body must bring its own analyses.
    """
    deck = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    control = "" if control is None else f".control\n{control}\n.endc\n"
    deck.write_text(f"* {name}\n{body}\n{control}.end\n")
    # no wall-clock limit here: under a full sign-off's load a long sweep can pass any fixed one, and
    # signoff's own bench time-out ends a run that hangs
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERRORS.search(done.stdout + done.stderr):
        lines = [line for line in (done.stdout + done.stderr).splitlines() if ERRORS.search(line)]
        raise SimulationError(f"ngspice failed in {name}: {'; '.join(lines[:3]) or f'exit code {done.returncode}'}")
    return done.stdout


def gain_curve(step=0.01, b1=0, b0=0, schematic_core=False):
    """Gain at 1 MHz in dB over VC from the lowest to the highest pin level."""
    levels = np.round(np.arange(VC_LOW, VC_HIGH + step / 2, step), 6)
    control = [f"let levels = vector({len(levels)}) * {step} + {VC_LOW}",
               "let index = 0", f"while index < {len(levels)}", "  let level = levels[index]",
               "  alter vcs dc = $&level", "  ac lin 1 1e6 1e6",
               "  let gain = db(mag(v(outp) - v(outm)) / mag(v(inp) - v(inm)))",
               '  echo "gain_point $&level $&gain"', "  let index = index + 1", "end"]
    log = run("gain_curve", testbench(VCM, b1=b1, b0=b0, ac=True, schematic_core=schematic_core), "\n".join(control))
    points = re.findall(r"^gain_point (\S+) (\S+)$", log, re.M)
    if len(points) != len(levels):
        raise SimulationError(f"gain curve has {len(points)} points, expected {len(levels)}")
    try:
        gain = np.array([float(value) for _, value in points])
    except ValueError:
        raise SimulationError("gain curve holds a garbled value") from None
    if not np.all(np.isfinite(gain)):
        raise SimulationError("gain curve holds a value that is not a number")
    return levels, gain


def vc_for_gain(levels, gain, target):
    """VC that gives the target gain, inside the pin range only; the gain must rise with VC there."""
    if np.any(np.diff(gain) <= 0):
        raise SimulationError("the gain does not rise monotonically with VC over the pin range")
    if not gain[0] <= target <= gain[-1]:
        raise SimulationError(f"{target} dB lies outside the gain range {gain[0]:.2f} to {gain[-1]:.2f} dB "
                              f"reached with VC from {VC_LOW} to {VC_HIGH} V")
    return float(np.interp(target, gain, levels))


DEVICES = {"m3": [("xcore.xgm34.xm3", "nfet_01v8"), ("xcore.xgm34.xm4", "nfet_01v8")],
           "quad": [(f"xcore.xquad.{name}", "nfet_01v8_lvt") for name in ("xqa1", "xqa2", "xqb1", "xqb2")],
           "tail": [("xgm12.xmt1", "nfet_01v8"), ("xcore.xgm34.xmt3", "nfet_01v8"), ("xcore.xgm56.xmt5", "nfet_01v8")]}


def margins(vc):
    """Vds - Vdsat of M3 and M4, the quad and the tails at one VC, input at the common mode.

    The core is simulated from its schematics: a capacitance-only extraction leaves the operating
    point unchanged, and only the schematic keeps the device names that the probes need.
    """
    control = ["op"]
    for group, devices in DEVICES.items():
        terms = [f"(@m.xdut.{path}.msky130_fd_pr__{model}[vds] - @m.xdut.{path}.msky130_fd_pr__{model}[vdsat])"
                 for path, model in devices]
        expression = terms[0]
        for term in terms[1:]:
            expression = f"min({expression}, {term})"
        control.append(f"let {group} = {expression}")
        control.append(f'echo "{group} = $&{group}"')
    log = run(f"margins_{vc:.4f}", testbench(vc, schematic_core=True), "\n".join(control))
    found = dict(re.findall(r"^(m3|quad|tail) = (\S+)$", log, re.M))
    if set(found) != set(DEVICES):
        raise SimulationError(f"margins at VC = {vc:.3f} V not printed")
    return {group: float(value) for group, value in found.items()}
