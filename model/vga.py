"""Behavioural model of the three-Gm-cell VGA: gain, bandwidth, noise and compression against VC."""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.interpolate import CubicSpline, interp1d

from measure import intermod

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# points per period for the large-signal runs
SAMPLES = 256


class ModelError(ValueError):
    """A parameter file that is missing, incomplete or garbled, or a question outside the model's range."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def ekv(x):
    """EKV forward current over its specific current, at normalised overdrive x."""
    return np.logaddexp(0.0, np.asarray(x, float) / 2) ** 2


def steering(vctrl, n, ic, ut):
    """Split (I1 - I2) / (I1 + I2) of a pair with a fixed tail against its gate difference.

    ic is the inversion coefficient of each device at balance. As ic goes to zero the split
    becomes tanh(VCTRL / 2 n UT), the weak-inversion law; near ic = 1 it is flatter than that.
    """
    u = np.asarray(vctrl, float) / (2 * n * ut)

    # source level that keeps the tail current, by bisection on every point at once
    low = np.full(u.shape, -100.0)
    high = np.full(u.shape, 100.0)
    for _ in range(80):
        middle = (low + high) / 2
        over = ekv(middle + u) + ekv(middle - u) > 2 * ic
        high = np.where(over, middle, high)
        low = np.where(over, low, middle)
    source = (low + high) / 2
    return (ekv(source + u) - ekv(source - u)) / (ekv(source + u) + ekv(source - u))


@dataclass
class Curve:
    """A block bench's curve, read between its points by a cubic spline.

    Straight lines between the points would add kinks, whose distortion can exceed the circuit's own.
    """
    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        self.spline = CubicSpline(self.x, self.y)

    def __call__(self, value, name):
        value = np.asarray(value, float)
        if np.any(value < self.x[0] - 1e-12) or np.any(value > self.x[-1] + 1e-12):
            raise ModelError(f"{name} is asked outside its block curve ({self.x[0]:g} to {self.x[-1]:g})")
        return self.spline(value)


@dataclass
class Family:
    """The output node's curves at several VC: differential output against difference current."""
    vc: np.ndarray
    x: np.ndarray
    y: np.ndarray

    def residue(self, points=601):
        """Each curve's current less its own small-signal part, on a common grid of output voltage."""
        voltage = np.linspace(self.y.min(axis=1).max(), self.y.max(axis=1).min(), points)
        residues = []
        for row in self.y:
            current = CubicSpline(row, self.x)
            residues.append(current(voltage) - current(0.0, 1) * voltage)
        return voltage, np.array(residues)


@dataclass
class Parameters:
    temp_c: float
    g12_s: float            # half-circuit transconductances
    g34_s: float
    i34_a: float            # Gm34 tail current a side
    n: float                # quad slope factor and inversion coefficient
    ic: float
    split_curvature: float  # change of the quad's split with its tail current, second order
    gfix_s: float           # small-signal output conductance less the quad's part
    gquad_s: float          # quad's part at balance
    cout_f: float
    noise_hz: float
    in12: float             # differential current noise densities at noise_hz (A/rtHz)
    in34: float
    inquad: float
    in56: float
    gm12: Curve             # difference current against differential input
    gm34: Curve
    ctrl: Curve             # VCTRLP - VCTRLM against VC
    output: Family          # the output node's large-signal curves across VC

    @classmethod
    def from_dict(cls, data, source="parameters"):
        if not isinstance(data, dict):
            raise ModelError(f"{source}: not a table of parameters")
        values = {}
        for field in fields(cls):
            if field.name not in data:
                raise ModelError(f"{source}: {field.name} is missing")
            value = data[field.name]
            if field.type is Curve:
                values[field.name] = _curve(value, f"{source}: {field.name}")
            elif field.type is Family:
                values[field.name] = _family(value, f"{source}: {field.name}")
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ModelError(f"{source}: {field.name} is not a number ({value!r})")
                values[field.name] = float(value)
        extra = set(data) - {field.name for field in fields(cls)}
        if extra:
            raise ModelError(f"{source}: unknown parameters {', '.join(sorted(extra))}")
        for name in ("g12_s", "g34_s", "i34_a", "n", "ic", "gfix_s", "cout_f", "noise_hz"):
            if values[name] <= 0:
                raise ModelError(f"{source}: {name} must be positive, not {values[name]:g}")
        return cls(**values)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ModelError(f"{path}: no parameter file") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: not a readable parameter file ({error})") from None
        return cls.from_dict(data, str(path))

    def to_dict(self):
        data = {}
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, Curve):
                value = {"x": value.x.tolist(), "y": value.y.tolist()}
            elif isinstance(value, Family):
                value = {"vc": value.vc.tolist(), "x": value.x.tolist(), "y": value.y.tolist()}
            data[field.name] = value
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")


def _curve(value, name):
    if not isinstance(value, dict) or set(value) != {"x", "y"}:
        raise ModelError(f"{name} must hold x and y")
    try:
        x = np.array(value["x"], float)
        y = np.array(value["y"], float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise ModelError(f"{name} needs x and y of one length, at least 3 points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name} holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name} must rise in x")
    return Curve(x, y)


def _family(value, name):
    if not isinstance(value, dict) or set(value) != {"vc", "x", "y"}:
        raise ModelError(f"{name} must hold vc, x and y")
    try:
        vc = np.array(value["vc"], float)
        x = np.array(value["x"], float)
        y = np.array(value["y"], float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number or a ragged row") from None
    if vc.ndim != 1 or x.ndim != 1 or len(vc) < 2 or len(x) < 3 or y.shape != (len(vc), len(x)):
        raise ModelError(f"{name} needs one row of y for each vc, as long as x")
    if not all(np.all(np.isfinite(array)) for array in (vc, x, y)):
        raise ModelError(f"{name} holds a value that is not a number")
    if np.any(np.diff(vc) <= 0) or np.any(np.diff(x) <= 0) or np.any(np.diff(y, axis=1) <= 0):
        raise ModelError(f"{name} must rise in vc, in x and along each row")
    if np.any(y[:, 0] >= 0) or np.any(y[:, -1] <= 0):
        raise ModelError(f"{name} must span zero output")
    return Family(vc, x, y)


class Model:
    def __init__(self, parameters):
        self.p = parameters
        self.ut = thermal_voltage(parameters.temp_c)
        self.voltage, residues = parameters.output.residue()
        self.residue = interp1d(parameters.output.vc, residues, axis=0)

    # small signal
    def vctrl(self, vc):
        return self.p.ctrl(vc, "VCTRL")

    def aii(self, vc):
        return steering(self.vctrl(vc), self.p.n, self.p.ic, self.ut)

    def gout(self, vc):
        return self.p.gfix_s + self.p.gquad_s * (1 - self.aii(vc) ** 2)

    def gain(self, vc, frequency=0.0):
        """Av = (G12 - Aii G34) / (Gout + j w Cout), complex."""
        numerator = self.p.g12_s - self.aii(vc) * self.p.g34_s
        return numerator / (self.gout(vc) + 2j * math.pi * frequency * self.p.cout_f)

    def gain_db(self, vc, frequency=0.0):
        return 20 * np.log10(np.abs(self.gain(vc, frequency)))

    def bandwidth(self, vc):
        return self.gout(vc) / (2 * math.pi * self.p.cout_f)

    def noise(self, vc):
        """Input-referred density at noise_hz: each block's current noise over the net transconductance."""
        aii = self.aii(vc)
        current = np.sqrt(self.p.in12 ** 2 + (aii * self.p.in34) ** 2 + self.p.inquad ** 2 + self.p.in56 ** 2)
        return current / np.abs(self.p.g12_s - aii * self.p.g34_s)

    # large signal
    def output_current(self, vin, vc):
        """Difference current into the outputs; the quad passes Aii of Gm34's current, bent by its split."""
        i34 = self.p.gm34(vin, "Gm34 input")
        bent = i34 + self.p.split_curvature * i34 ** 3 / (4 * self.p.i34_a ** 2)
        return self.p.gm12(vin, "Gm12 input") - self.aii(vc) * bent

    def output_voltage(self, vin, vc):
        """Differential output from the output node's curves.

        The curves' bends are read between their VC points, and the small-signal conductance is the
        model's own at this VC, so that small signals keep exactly the gain above.
        """
        family = self.p.output
        vc = float(vc)
        if not family.vc[0] - 1e-9 <= vc <= family.vc[-1] + 1e-9:
            raise ModelError(f"the output curves span VC from {family.vc[0]:g} to {family.vc[-1]:g} V, not {vc:g} V")
        current = self.gout(vc) * self.voltage + self.residue(min(max(vc, family.vc[0]), family.vc[-1]))
        if np.any(np.diff(current) <= 0):
            raise ModelError("the output curve does not rise")
        total = self.output_current(vin, vc)
        if np.any(total < current[0]) or np.any(total > current[-1]):
            raise ModelError("the output current leaves the output curves")
        return CubicSpline(current, self.voltage)(total)

    def fundamental(self, amplitude, vc):
        """Output amplitude at the input frequency for a sine of this input amplitude."""
        phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
        output = self.output_voltage(amplitude * np.sin(phase), vc)
        return 2 * abs(np.fft.rfft(output)[1]) / SAMPLES

    def harmonics(self, amplitude, vc, count=5):
        phase = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
        spectrum = 2 * np.abs(np.fft.rfft(self.output_voltage(amplitude * np.sin(phase), vc))) / SAMPLES
        return spectrum[1:count + 1]

    def largest_input(self):
        return min(self.p.gm12.x[-1], -self.p.gm12.x[0], self.p.gm34.x[-1], -self.p.gm34.x[0])

    def compression_db(self, amplitude, vc):
        linear = abs(self.gain(vc))
        return 20 * math.log10(self.fundamental(amplitude, vc) / amplitude / linear)

    def ocp1db(self, vc):
        """Output amplitude (differential, peak) where the gain has fallen by 1 dB, or None within the curves."""
        amplitudes = np.geomspace(1e-3, self.largest_input(), 200)
        previous = None
        for amplitude in amplitudes:
            try:
                change = self.compression_db(amplitude, vc)
            except ModelError:
                break
            if change <= -1 and previous is not None:
                found = optimize.brentq(lambda a: self.compression_db(a, vc) + 1, previous, amplitude, xtol=1e-7)
                return self.fundamental(found, vc)
            previous = amplitude
        return None

    def two_tone(self, amplitude, vc, first=1.0e6, second=1.1e6, period=10e-6, samples=4096):
        """Levels in dBV of one input tone, one output tone and the larger third-order product.

        The model has no memory, so the tones are placed exactly on a common period of the record.
        """
        time = period * np.arange(samples + 1) / samples
        tones = amplitude * (np.cos(2 * math.pi * first * time) + np.cos(2 * math.pi * second * time))
        output_dbv, product_dbv = intermod.two_tone(time, self.output_voltage(tones, vc), first, second, period)
        return intermod.dbv(amplitude), output_dbv, product_dbv
