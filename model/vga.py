"""Behavioural model of the three-Gm-cell VGA: gain, bandwidth, noise and compression against VC."""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy.interpolate import CubicSpline, RectBivariateSpline, interp1d

from measure import intermod

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# points per period for the large-signal runs
SAMPLES = 256

# steps and tolerance of the output level's search
LEVEL_STEPS = 60
TOLERANCE_V = 1e-10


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
class Spectrum:
    """A block's current noise density against frequency, read between its points on log-log axes.

    Flicker noise is a straight line there and white noise a flat one, so with points a tenth of a
    decade apart their sum is read within about 0.01 dB.
    """
    frequency: np.ndarray
    density: np.ndarray

    def __call__(self, frequency, name):
        frequency = np.asarray(frequency, float)
        if np.any(frequency < self.frequency[0] * (1 - 1e-9)) or np.any(frequency > self.frequency[-1] * (1 + 1e-9)):
            raise ModelError(f"{name} noise is asked outside its spectrum "
                             f"({self.frequency[0]:g} to {self.frequency[-1]:g} Hz)")
        if not np.any(self.density):
            return np.zeros_like(frequency)
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))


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
class Drive:
    """A cell's difference current into held outputs against the differential input (x) and output (y).

    z has one row for each input and, with vc, one such table for each VC point. The output level
    enters the cells through their drains, which is what compresses the VGA near full swing.
    """
    x: np.ndarray
    y: np.ndarray
    z: np.ndarray
    vc: np.ndarray = None

    def __post_init__(self):
        tables = self.z if self.vc is not None else self.z[np.newaxis]
        self.splines = [RectBivariateSpline(self.x, self.y, table) for table in tables]
        self.slopes = [float(spline(0.0, 0.0, dx=1)[0, 0]) for spline in self.splines]

    def residue(self, index, vin, vout):
        """Current less its value at zero input and less its small-signal part."""
        spline = self.splines[index]
        return spline.ev(vin, vout) - spline.ev(np.zeros_like(vin), vout) - self.slopes[index] * vin

    def residue_slope(self, index, vin, vout):
        """Change of the residue with the output level."""
        spline = self.splines[index]
        return spline.ev(vin, vout, dy=1) - spline.ev(np.zeros_like(vin), vout, dy=1)

    def check(self, vin, vout, name):
        if np.any(np.abs(vin) > min(-self.x[0], self.x[-1]) + 1e-12):
            raise ModelError(f"{name} is driven outside its block table ({self.x[0]:g} to {self.x[-1]:g} V)")
        if np.any(vout < self.y[0] - 1e-12) or np.any(vout > self.y[-1] + 1e-12):
            raise ModelError(f"{name} sees an output outside its block table ({self.y[0]:g} to {self.y[-1]:g} V)")


@dataclass
class Parameters:
    temp_c: float
    g12_s: float            # half-circuit transconductances
    g34_s: float
    n: float                # quad slope factor and inversion coefficient
    ic: float
    gfix_s: float           # small-signal output conductance less the quad's part
    gquad_s: float          # quad's part at balance
    cout_f: float           # output node a side at code 00
    bank00_f: float         # the bank a side at each code (B1 B0)
    bank01_f: float
    bank10_f: float
    bank11_f: float
    in12: Spectrum          # difference-current noise densities at the output node (A/rtHz)
    in34: Spectrum
    inquad: Spectrum        # the quad's partition noise at Aii = 0
    in56: Spectrum
    gm12: Curve             # difference current against differential input
    gm34: Curve
    ctrl: Curve             # VCTRLP - VCTRLM against VC
    output: Family          # the output node's large-signal curves across VC
    drive12: Drive          # Gm12 into held outputs
    steer34: Drive          # Gm34 through the quad into held outputs, at each VC point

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
            elif field.type is Drive:
                values[field.name] = _drive(value, f"{source}: {field.name}")
            elif field.type is Spectrum:
                values[field.name] = _spectrum(value, f"{source}: {field.name}")
            else:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ModelError(f"{source}: {field.name} is not a number ({value!r})")
                values[field.name] = float(value)
        extra = set(data) - {field.name for field in fields(cls)}
        if extra:
            raise ModelError(f"{source}: unknown parameters {', '.join(sorted(extra))}")
        for name in ("g12_s", "g34_s", "n", "ic", "gfix_s", "cout_f",
                     "bank00_f", "bank01_f", "bank10_f", "bank11_f"):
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
            elif isinstance(value, Spectrum):
                value = {"frequency": value.frequency.tolist(), "density": value.density.tolist()}
            elif isinstance(value, Drive):
                value = {"x": value.x.tolist(), "y": value.y.tolist(), "z": value.z.tolist()} | (
                    {} if value.vc is None else {"vc": value.vc.tolist()})
            data[field.name] = value
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")


def _pair(value, name, first, second, least):
    """Two rows of one length from a parameter file, the first rising."""
    if not isinstance(value, dict) or set(value) != {first, second}:
        raise ModelError(f"{name} must hold {first} and {second}")
    try:
        x = np.array(value[first], float)
        y = np.array(value[second], float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number") from None
    if x.ndim != 1 or x.shape != y.shape or len(x) < least:
        raise ModelError(f"{name} needs {first} and {second} of one length, at least {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{name} holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{name} must rise in {first}")
    return x, y


def _curve(value, name):
    return Curve(*_pair(value, name, "x", "y", 3))


def _spectrum(value, name):
    frequency, density = _pair(value, name, "frequency", "density", 2)
    if frequency[0] <= 0:
        raise ModelError(f"{name} must start above zero frequency")
    if not (np.all(density > 0) or np.all(density == 0)):
        raise ModelError(f"{name} must be positive at every frequency, or zero at all of them")
    return Spectrum(frequency, density)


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


def _drive(value, name):
    if not isinstance(value, dict) or not {"x", "y", "z"} <= set(value) <= {"vc", "x", "y", "z"}:
        raise ModelError(f"{name} must hold x, y and z, and may hold vc")
    try:
        x = np.array(value["x"], float)
        y = np.array(value["y"], float)
        z = np.array(value["z"], float)
        vc = np.array(value["vc"], float) if "vc" in value else None
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds a value that is not a number or a ragged row") from None
    shape = (len(x), len(y)) if vc is None else (len(vc), len(x), len(y))
    if x.ndim != 1 or y.ndim != 1 or len(x) < 4 or len(y) < 4 or z.shape != shape:
        raise ModelError(f"{name} needs a z of {' by '.join(map(str, shape))}, at least 4 by 4 points")
    if vc is not None and (vc.ndim != 1 or len(vc) < 2 or np.any(np.diff(vc) <= 0)):
        raise ModelError(f"{name} must rise in vc")
    if not all(np.all(np.isfinite(array)) for array in (x, y, z) + (() if vc is None else (vc,))):
        raise ModelError(f"{name} holds a value that is not a number")
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise ModelError(f"{name} must rise in x and in y")
    if not (x[0] < 0 < x[-1] and y[0] < 0 < y[-1]):
        raise ModelError(f"{name} must span zero input and zero output")
    return Drive(x, y, z, vc)


CODES = ("00", "01", "10", "11")
NOISE_BLOCKS = ("in12", "in34", "inquad", "in56")


class Model:
    def __init__(self, parameters):
        self.p = parameters
        self.ut = thermal_voltage(parameters.temp_c)
        self.voltage, residues = parameters.output.residue()
        self.residue = interp1d(parameters.output.vc, residues, axis=0)
        self.table_aii = self.aii(parameters.steer34.vc)
        if np.any(np.diff(self.table_aii) >= 0):
            raise ModelError("Aii does not fall across the quad table's VC points")
        self.steer_points = {}

    # small signal
    def vctrl(self, vc):
        return self.p.ctrl(vc, "VCTRL")

    def aii(self, vc):
        return steering(self.vctrl(vc), self.p.n, self.p.ic, self.ut)

    def gout(self, vc):
        return self.p.gfix_s + self.p.gquad_s * (1 - self.aii(vc) ** 2)

    def cout(self, code="00"):
        """Output node a side; the bank's step from code 00 is added to the node taken at code 00."""
        if code not in CODES:
            raise ModelError(f"no bandwidth code {code!r}, the codes are {', '.join(CODES)}")
        return self.p.cout_f + getattr(self.p, f"bank{code}_f") - self.p.bank00_f

    def gain(self, vc, frequency=0.0, code="00"):
        """Av = (G12 - Aii G34) / (Gout + j w Cout), complex."""
        numerator = self.p.g12_s - self.aii(vc) * self.p.g34_s
        return numerator / (self.gout(vc) + 2j * math.pi * frequency * self.cout(code))

    def gain_db(self, vc, frequency=0.0, code="00"):
        return 20 * np.log10(np.abs(self.gain(vc, frequency, code)))

    def bandwidth(self, vc, code="00"):
        return self.gout(vc) / (2 * math.pi * self.cout(code))

    def noise(self, vc, frequency):
        """Input-referred density: each block's current noise at this frequency over the net transconductance.

        The quad's partition noise goes as (1 - Aii^2), the product of its two sides' shares.
        """
        aii = self.aii(vc)
        in12, in34, inquad, in56 = (getattr(self.p, name)(frequency, name) for name in NOISE_BLOCKS)
        current = np.sqrt(in12 ** 2 + (aii * in34) ** 2 + (1 - aii ** 2) * inquad ** 2 + in56 ** 2)
        return current / np.abs(self.p.g12_s - aii * self.p.g34_s)

    # large signal
    def drive_current(self, vin, vout, vc):
        """Difference current of Gm12 and of Gm34 through the quad, less its value at zero input.

        The small-signal part is the model's own, so that small signals keep exactly the gain above.
        The bend of the quad's table is read between its two nearest VC points, weighted by Aii.
        """
        aii, upper, share = self.steer_point(vc)
        steer = self.p.steer34
        bend = (1 - share) * steer.residue(upper - 1, vin, vout) + share * steer.residue(upper, vin, vout)
        return (self.p.g12_s - aii * self.p.g34_s) * vin + self.p.drive12.residue(0, vin, vout) + bend

    def drive_slope(self, vin, vout, vc):
        """Change of drive_current with the output level."""
        _, upper, share = self.steer_point(vc)
        steer = self.p.steer34
        return (self.p.drive12.residue_slope(0, vin, vout) + (1 - share) * steer.residue_slope(upper - 1, vin, vout)
                + share * steer.residue_slope(upper, vin, vout))

    def steer_point(self, vc):
        """Aii at this VC, the quad table's VC point above it and the share of that point."""
        vc = float(vc)
        if vc not in self.steer_points:
            aii = float(self.aii(vc))
            points = self.table_aii
            upper = int(np.clip(np.searchsorted(-points, -aii), 1, len(points) - 1))
            share = (aii - points[upper - 1]) / (points[upper] - points[upper - 1])
            if not -1e-9 <= share <= 1 + 1e-9:
                raise ModelError(f"Aii of {aii:.4f} lies outside the quad's table")
            self.steer_points[vc] = (aii, upper, share)
        return self.steer_points[vc]

    def output_voltage(self, vin, vc):
        """Differential output where the output node takes exactly the current that the cells drive.

        The node's bends are read between their VC points, and its small-signal conductance is the
        model's own at this VC.
        """
        family = self.p.output
        vc = float(vc)
        if not family.vc[0] - 1e-9 <= vc <= family.vc[-1] + 1e-9:
            raise ModelError(f"the output curves span VC from {family.vc[0]:g} to {family.vc[-1]:g} V, not {vc:g} V")
        vin = np.asarray(vin, float)
        self.p.drive12.check(vin, 0.0, "Gm12")
        self.p.steer34.check(vin, 0.0, "Gm34")
        current = CubicSpline(self.voltage, self.gout(vc) * self.voltage
                              + self.residue(min(max(vc, family.vc[0]), family.vc[-1])))
        if np.any(current(self.voltage, 1) <= 0):
            raise ModelError("the output curve does not rise")

        # the node's current rises with its level faster than the cells' drive falls, so one level fits;
        # Newton steps, with a bisection wherever a step leaves the bracket
        below = np.full(vin.shape, max(self.voltage[0], self.p.drive12.y[0], self.p.steer34.y[0]))
        above = np.full(vin.shape, min(self.voltage[-1], self.p.drive12.y[-1], self.p.steer34.y[-1]))
        if np.any(current(below) > self.drive_current(vin, below, vc)) or \
                np.any(current(above) < self.drive_current(vin, above, vc)):
            raise ModelError("the output current leaves the output curves")
        level = np.clip(vin * abs(self.gain(vc)), below, above)
        for _ in range(LEVEL_STEPS):
            error = current(level) - self.drive_current(vin, level, vc)
            above = np.where(error > 0, level, above)
            below = np.where(error > 0, below, level)
            step = error / (current(level, 1) - self.drive_slope(vin, level, vc))
            guess = level - step
            inside = (guess >= below) & (guess <= above)
            level = np.where(inside, guess, (below + above) / 2)
            if np.all(np.abs(step) < TOLERANCE_V):
                return level
        raise ModelError(f"the output level did not settle in {LEVEL_STEPS} steps")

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
        return min(self.p.drive12.x[-1], -self.p.drive12.x[0], self.p.steer34.x[-1], -self.p.steer34.x[0])

    def compression_db(self, amplitude, vc):
        linear = abs(self.gain(vc))
        return 20 * math.log10(self.fundamental(amplitude, vc) / amplitude / linear)

    def ocp1db(self, vc):
        """Output amplitude (differential, peak) where the gain has fallen by 1 dB, or None within the curves."""
        amplitudes = np.geomspace(1e-3, self.largest_input(), 60)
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
