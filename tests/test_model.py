import json
import math

import numpy as np
import pytest

from model import fit
from measure.intermod import dbv, intercept_dbv
from model.vga import Curve, Drive, Family, Model, ModelError, Parameters, Spectrum, steering, thermal_voltage

UT = thermal_voltage(27)
DRIVE_IN = np.linspace(-0.8, 0.8, 161)
DRIVE_OUT = np.linspace(-2.0, 2.0, 41)
STEER_VC = np.array([0.65, 1.15, 1.65])


def linear(slope, span):
    x = np.linspace(-span, span, 401)
    return Curve(x, slope * x)


def straight_output(conductance, vc=(0.65, 1.15, 1.65)):
    current = np.linspace(-1e-3, 1e-3, 401)
    return Family(np.array(vc), current, np.array([current / conductance] * len(vc)))


def drive(law):
    """A cell's table from law(input, output level)."""
    return Drive(DRIVE_IN, DRIVE_OUT, law(DRIVE_IN[:, np.newaxis], DRIVE_OUT[np.newaxis, :]))


def steer(*laws):
    """Gm34 through the quad, one law for each of the VC points 0.65, 1.15 and 1.65 V."""
    tables = [law(DRIVE_IN[:, np.newaxis], DRIVE_OUT[np.newaxis, :]) + 0 * DRIVE_OUT for law in laws]
    return Drive(DRIVE_IN, DRIVE_OUT, np.array(tables), STEER_VC)


def flat(density):
    """A white noise density from 100 kHz to 20 MHz."""
    return Spectrum(np.array([1e5, 2e7]), np.array([density, density]))


def straight(vin, vout):
    return 0 * vin + 0 * vout


def parameters(**changes):
    """A VGA of round numbers: G12 1.5 mS, G34 1.3 mS, Gout 0.3 mS, Cout 1.5 pF, a straight converter.

    The bank adds 1, 2 and 3 pF a side at codes 01, 10 and 11 to 0.5 pF at code 00.
    """
    values = dict(temp_c=27.0, g12_s=1.5e-3, g34_s=1.3e-3, n=1.3, ic=1.0,
                  gfix_s=0.3e-3, gquad_s=0.0, cout_f=1.5e-12,
                  bank00_f=0.5e-12, bank01_f=1.5e-12, bank10_f=2.5e-12, bank11_f=3.5e-12,
                  in12=flat(4e-12), in34=flat(3e-12), inquad=flat(0.0), in56=flat(0.0),
                  gm12=linear(1.5e-3, 0.8), gm34=linear(1.3e-3, 0.8),
                  ctrl=Curve(np.array([0.65, 1.15, 1.65]), np.array([1.0, 0.0, -1.0])),
                  output=straight_output(0.3e-3),
                  drive12=drive(lambda vin, vout: 1.5e-3 * vin + 0 * vout),
                  steer34=steer(straight, straight, straight))
    values.update(changes)
    return Parameters(**values)


# gain and bandwidth
def test_gain_with_aii_zero_is_g12_over_gout():
    model = Model(parameters())
    assert model.aii(1.15) == pytest.approx(0, abs=1e-12)
    assert abs(model.gain(1.15)) == pytest.approx(5.0)
    assert model.gain_db(1.15) == pytest.approx(20 * math.log10(5))


def test_gain_with_aii_one_is_the_difference():
    model = Model(parameters())
    assert model.aii(0.65) == pytest.approx(1, abs=1e-6)
    assert model.aii(1.65) == pytest.approx(-1, abs=1e-6)
    assert abs(model.gain(0.65)) == pytest.approx(0.2e-3 / 0.3e-3, rel=1e-5)
    assert abs(model.gain(1.65)) == pytest.approx(2.8e-3 / 0.3e-3, rel=1e-5)


def test_bandwidth_is_gout_over_cout():
    model = Model(parameters())
    expected = 0.3e-3 / (2 * math.pi * 1.5e-12)
    assert model.bandwidth(1.15) == pytest.approx(expected)
    assert abs(model.gain(1.15, expected)) == pytest.approx(5 / math.sqrt(2))


def test_quad_conductance_follows_its_split():
    model = Model(parameters(gquad_s=0.1e-3))
    assert model.gout(1.15) == pytest.approx(0.4e-3)
    assert model.gout(1.65) == pytest.approx(0.3e-3, rel=1e-5)


# steering law
def test_steering_is_tanh_in_weak_inversion():
    vctrl = np.linspace(-0.3, 0.3, 61)
    assert steering(vctrl, 1.3, 1e-10, UT) == pytest.approx(np.tanh(vctrl / (2 * 1.3 * UT)), abs=1e-5)


def test_steering_is_flatter_in_moderate_inversion():
    vctrl = np.array([0.05, 0.1])
    assert np.all(steering(vctrl, 1.3, 2.0, UT) < np.tanh(vctrl / (2 * 1.3 * UT)))


def test_steering_law_recovers_its_parameters():
    vctrl = np.linspace(-0.3, 0.3, 121)
    n, ic, misfit = fit.steering_law(vctrl, steering(vctrl, 1.25, 1.4, UT), UT)
    assert n == pytest.approx(1.25, rel=1e-3)
    assert ic == pytest.approx(1.4, rel=1e-2)
    assert misfit < 1e-5


# noise
def test_noise_adds_blocks_as_powers():
    model = Model(parameters())
    assert model.noise(1.15, 2e6) == pytest.approx(4e-12 / 1.5e-3)
    assert model.noise(1.65, 2e6) == pytest.approx(5e-12 / 2.8e-3, rel=1e-5)


def test_quad_noise_follows_its_split():
    model = Model(parameters(in12=flat(0.0), in34=flat(0.0), inquad=flat(6e-12)))
    assert model.noise(1.15, 2e6) == pytest.approx(6e-12 / 1.5e-3)
    vc = 1.15 - 0.5 * math.atanh(0.6) * 2 * 1.3 * UT
    model = Model(parameters(in12=flat(0.0), in34=flat(0.0), inquad=flat(6e-12), ic=1e-9))
    aii = float(model.aii(vc))
    assert aii == pytest.approx(0.6, abs=1e-4)
    assert model.noise(vc, 2e6) == pytest.approx(math.sqrt(1 - aii ** 2) * 6e-12 / (1.5e-3 - aii * 1.3e-3), rel=1e-9)
    assert model.noise(vc, 2e6) == pytest.approx(0.8 * 6e-12 / (1.5e-3 - 0.6 * 1.3e-3), rel=1e-3)
    assert model.noise(0.65, 2e6) == pytest.approx(0, abs=1e-12)


def test_noise_is_read_on_log_log_axes():
    # 1/f in power between 100 kHz and 10 MHz, white above
    flicker = Spectrum(np.array([1e5, 1e7, 2e7]), np.array([40e-12, 4e-12, 4e-12]))
    model = Model(parameters(in12=flicker, in34=flat(0.0)))
    assert model.noise(1.15, 1e5) == pytest.approx(40e-12 / 1.5e-3)
    assert model.noise(1.15, 1e6) == pytest.approx(math.sqrt(40e-12 * 4e-12) / 1.5e-3)
    assert model.noise(1.15, 4e5) == pytest.approx(20e-12 / 1.5e-3)
    assert model.noise(1.15, 1.5e7) == pytest.approx(4e-12 / 1.5e-3)
    assert model.noise(1.15, [1e5, 1e7]) == pytest.approx([40e-12 / 1.5e-3, 4e-12 / 1.5e-3])


@pytest.mark.parametrize("frequency", [5e4, 3e7])
def test_noise_outside_its_spectrum_fails(frequency):
    with pytest.raises(ModelError, match="in12 noise is asked outside its spectrum"):
        Model(parameters()).noise(1.15, frequency)


# bandwidth codes
@pytest.mark.parametrize("code, cout", [("00", 1.5e-12), ("01", 2.5e-12), ("10", 3.5e-12), ("11", 4.5e-12)])
def test_each_code_adds_its_bank_step(code, cout):
    model = Model(parameters())
    assert model.cout(code) == pytest.approx(cout)
    assert model.bandwidth(1.15, code) == pytest.approx(0.3e-3 / (2 * math.pi * cout))
    assert abs(model.gain(1.15, 0.3e-3 / (2 * math.pi * cout), code)) == pytest.approx(5 / math.sqrt(2))


def test_unknown_code_fails():
    with pytest.raises(ModelError, match="no bandwidth code"):
        Model(parameters()).cout("12")


# compression
def cubic_model(a1=1e-3, a3=1e-3):
    """Gm12 alone with i = a1 v - a3 v^3 into a straight 1 kohm output."""
    return Model(parameters(g12_s=a1, g34_s=1e-12, drive12=drive(lambda vin, vout: a1 * vin - a3 * vin ** 3 + 0 * vout),
                            gfix_s=1e-3, output=straight_output(1e-3)))


def one_db_input(a1, a3):
    return math.sqrt((1 - 10 ** (-1 / 20)) * a1 / (0.75 * a3))


def test_output_level_pulls_on_the_drive():
    """A drive that falls with the output level, i = g vin (1 - b vo), gives vo = g vin / (Gout + g b vin)."""
    g, b = 1e-3, 0.5
    model = Model(parameters(g12_s=g, g34_s=1e-12, drive12=drive(lambda vin, vout: g * vin * (1 - b * vout)),
                             gfix_s=1e-3, output=straight_output(1e-3)))
    vin = np.array([-0.6, -0.2, 0.0, 0.3, 0.6])
    assert model.output_voltage(vin, 1.15) == pytest.approx(g * vin / (1e-3 + g * b * vin), abs=1e-9)


@pytest.mark.parametrize("vc, share", [(1.15, 1.0), (0.65, 0.0), (None, 0.5)])
def test_quad_bend_is_taken_at_the_gains_own_vc(vc, share):
    """A cubic bend in the quad's table at VCM only: full there, none at full steering, half at Aii = 0.5."""
    a1, a3 = 1e-3, 1e-3
    model = Model(parameters(g12_s=a1, g34_s=1e-12, ic=1e-9, drive12=drive(lambda vin, vout: a1 * vin + 0 * vout),
                             steer34=steer(straight, lambda vin, vout: -a3 * vin ** 3, straight),
                             gfix_s=1e-3, output=straight_output(1e-3)))
    if vc is None:
        vc = 1.15 - 0.5 * math.atanh(0.5) * 2 * 1.3 * UT
        full = float(model.aii(0.65))
        share = (full - float(model.aii(vc))) / full
        assert share == pytest.approx(0.5, abs=1e-4)
    amplitude = 0.3
    expected = a1 * amplitude - 0.75 * share * a3 * amplitude ** 3
    assert model.fundamental(amplitude, vc) == pytest.approx(expected / 1e-3, rel=1e-6)


def test_cubic_compresses_by_one_db_at_the_textbook_level():
    model = cubic_model()
    expected = one_db_input(1e-3, 1e-3)
    found = model.ocp1db(1.15)
    assert found is not None
    amplitude = found / model.fundamental(expected, 1.15) * expected
    assert amplitude == pytest.approx(expected, rel=0.01)


def test_cubic_gives_the_textbook_intercept():
    model = cubic_model()
    amplitude = 0.01
    input_dbv, tone_dbv, product_dbv = model.two_tone(amplitude, 1.15)
    assert input_dbv == pytest.approx(dbv(amplitude))
    assert product_dbv == pytest.approx(dbv(0.75 * 1e-3 * amplitude ** 3 / 1e-3), abs=1e-3)
    assert intercept_dbv(input_dbv, tone_dbv, product_dbv) == pytest.approx(dbv(math.sqrt(4 / 3)), abs=0.01)


def test_output_bend_is_read_between_its_vc_points():
    """A cubic bend at one VC point and none at the other gives half the bend midway."""
    current = np.linspace(-1e-3, 1e-3, 2001)
    bent = current / 1e-3 + 0.1 * (current / 1e-3) ** 3
    family = Family(np.array([0.65, 1.65]), current, np.array([bent, current / 1e-3]))
    model = Model(parameters(g12_s=1e-3, g34_s=1e-12, drive12=drive(lambda vin, vout: 1e-3 * vin + 0 * vout),
                             gfix_s=1e-3, output=family))
    amplitude = 0.2
    harmonics = model.harmonics(amplitude, 1.15)
    assert harmonics[2] == pytest.approx(0.05 * amplitude ** 3 / 4, rel=0.02)


def test_linear_model_never_compresses_inside_its_curves():
    assert Model(parameters()).ocp1db(1.15) is None


# fits
def test_output_conductance_fit():
    aii = np.array([0.99, 0.8, 0.0, -0.8, -0.99])
    gfix, gquad, misfit = fit.output_conductance(aii, 0.3e-3 + 0.13e-3 * (1 - aii ** 2))
    assert (gfix, gquad) == pytest.approx((0.3e-3, 0.13e-3))
    assert misfit < 1e-12


def test_slope_is_a_central_difference():
    x = np.linspace(-0.1, 0.1, 41)
    assert fit.slope(x, 2 * x + x ** 2) == pytest.approx(2)


@pytest.mark.parametrize("x", [np.linspace(0.0, 0.1, 21), np.linspace(-0.1, 0.0, 21)])
def test_slope_needs_a_curve_across_zero(x):
    with pytest.raises(ModelError, match="does not span zero"):
        fit.slope(x, 2 * x)


# parameter files
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters().save(path)
    loaded = Model(Parameters.load(path))
    assert loaded.gain_db(1.15) == pytest.approx(Model(parameters()).gain_db(1.15))
    assert loaded.noise(1.4, 3e6) == pytest.approx(Model(parameters()).noise(1.4, 3e6))


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("g34_s"), "g34_s is missing"),
    (lambda data: data.update(g12_s="1.5m"), "g12_s is not a number"),
    (lambda data: data.update(n=float("nan")), "n is not a number"),
    (lambda data: data.update(cout_f=-1e-12), "cout_f must be positive"),
    (lambda data: data["ctrl"].update(x=[1.65, 1.15, 0.65]), "ctrl must rise in x"),
    (lambda data: data["gm12"].update(y=data["gm12"]["y"][:-1]), "gm12 needs x and y of one length"),
    (lambda data: data.update(g56_s=0.3e-3), "unknown parameters g56_s"),
    (lambda data: data["output"].update(vc=[1.65, 1.15, 0.65]), "output must rise in vc"),
    (lambda data: data["output"]["y"].pop(), "output needs one row of y for each vc"),
    (lambda data: data.update(bank11_f=0.0), "bank11_f must be positive"),
    (lambda data: data["drive12"]["z"].pop(), "drive12 needs a z of 161 by 41"),
    (lambda data: data["steer34"].pop("vc"), "steer34 needs a z of 161 by 41"),
    (lambda data: data["steer34"].update(vc=[1.65, 1.15, 0.65]), "steer34 must rise in vc"),
    (lambda data: data["drive12"]["z"][3].__setitem__(2, "x"), "drive12 holds a value that is not a number"),
    (lambda data: data["drive12"].update(y=list(np.linspace(0.1, 2, 41))), "drive12 must span zero"),
    (lambda data: data.update(in12=4e-12), "in12 must hold frequency and density"),
    (lambda data: data.update(noise_hz=2e6), "unknown parameters noise_hz"),
    (lambda data: data["in34"].pop("density"), "in34 must hold frequency and density"),
    (lambda data: data["in34"].update(density=[3e-12]), "in34 needs frequency and density of one length"),
    (lambda data: data["in34"].update(frequency=[2e7, 1e5]), "in34 must rise in frequency"),
    (lambda data: data["in34"].update(frequency=[0.0, 1e5]), "in34 must start above zero frequency"),
    (lambda data: data["in34"].update(density=[3e-12, 0.0]), "in34 must be positive at every frequency"),
    (lambda data: data["in34"].update(density=[3e-12, "3p"]), "in34 holds a value that is not a number"),
    (lambda data: data["in56"].update(density=[0.0, float("inf")]), "in56 holds a value that is not a number"),
])
def test_missing_or_garbled_parameter_fails(tmp_path, change, message):
    data = parameters().to_dict()
    change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError, match=message):
        Parameters.load(path)


def test_parameter_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"g12_s": 1.5e-3,')
    with pytest.raises(ModelError, match="not a readable parameter file"):
        Parameters.load(path)


def test_absent_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        Parameters.load(tmp_path / "parameters.json")


def test_question_outside_the_curves_fails():
    with pytest.raises(ModelError, match="outside its block curve"):
        Model(parameters()).aii(1.8)
