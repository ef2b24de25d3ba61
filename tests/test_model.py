import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from gainlaw import measure, model
from gainlaw.rawfile import RawFileError, column, read_raw

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
X = np.linspace(4.4, 9.0, 47)


def design_parameters(**changes):
    """The design's own ratios and gains with every measured law factor at exactly 1."""
    flat = lambda value: model.Law([0.0, 1.0], [value, value])
    laws = {
        "ratio_a": flat(model.SCALER_RATIO["a"]),
        "ratio_2": flat(model.SCALER_RATIO["2"]),
        "ratio_1": flat(model.SCALER_RATIO["1"]),
        "kd": flat(model.CONSTANT),
        "law_b": flat(1.0),
        "law_2": flat(1.0),
        "law_o": flat(1.0),
        "trim_mid": flat(0.0),
        "gain": flat(model.OUTPUT_GAIN),
    }
    constants = {"summer_b": 3.0, "summer_2": 2.5, "trim_step": -8e-9, "idd_pd": 30e-9, "iout_pd": 1e-12}
    for name, value in changes.items():
        if name in laws:
            laws[name] = flat(value)
        else:
            constants[name] = value
    return model.Parameters(laws, constants, label="tt 27 C 3.3 V")


def polynomial(x):
    c4, c2, c1, c0 = model.POLYNOMIAL
    return c4 * x ** 4 + c2 * x ** 2 + c1 * x + c0


def test_squarer_gives_its_square():
    assert model.square(20e-6, "o") == pytest.approx(20e-6 ** 2 / (8 * 5 * 2.55e-6))
    assert model.square(2 * 7e-6, "a") == pytest.approx(4 * model.square(7e-6, "a"))


def test_design_ratios_make_the_polynomial():
    p = design_parameters()
    assert model.coefficients(p) == pytest.approx(model.POLYNOMIAL, rel=2e-3)
    jo = model.chain(X, p)["jo"]
    assert jo == pytest.approx(2 * model.POLYNOMIAL_UNIT * polynomial(X), rel=2e-3)


def test_output_is_the_gain_times_the_last_square():
    p = design_parameters()
    jo = 2 * model.POLYNOMIAL_UNIT * polynomial(X)
    expected = model.OUTPUT_GAIN * jo ** 2 / (8 * 5 * 2.55e-6)
    assert model.output(X, p) == pytest.approx(expected, rel=4e-3)


def test_design_error_is_the_polynomial_error_and_the_gain():
    error = model.error_db(X, model.output(X, design_parameters()))
    scale = model.OUTPUT_GAIN * (2 * model.POLYNOMIAL_UNIT) ** 2 / (8 * 5 * 2.55e-6) / (100e-6 * math.exp(-9))
    expected = 20 * np.log10(scale * polynomial(X) ** 2 / np.exp(X))
    assert error == pytest.approx(expected, abs=0.01)
    assert np.min(expected) == pytest.approx(-0.36 + 20 * math.log10(scale), abs=0.02)


def test_factor_of_two_in_a_ratio_is_caught():
    p = design_parameters()
    wrong = design_parameters(summer_b=6.0)
    assert model.coefficients(wrong)[0] == pytest.approx(2 * model.coefficients(p)[0])
    assert model.agreement_db(X, model.output(X, wrong), model.output(X, p)) > 3.0


def test_factor_of_two_in_the_output_gain_is_six_db():
    p = design_parameters()
    wrong = design_parameters(gain=2 * model.OUTPUT_GAIN)
    assert model.agreement_db(X, model.output(X, wrong), model.output(X, p)) == pytest.approx(6.0206, abs=1e-3)


def test_agreement_in_either_order():
    p = design_parameters()
    low = model.output(X, p)
    high = low * np.where(X > 8, 1.1, 1.0)
    assert model.agreement_db(X, low, high) == pytest.approx(model.agreement_db(X, high, low))
    assert model.agreement_db(X, low, high) == pytest.approx(20 * math.log10(1.1))


def test_agreement_short_of_the_span_fails():
    p = design_parameters()
    short = X[X < 8]
    with pytest.raises(model.ModelError):
        model.agreement_db(short, model.output(short, p), model.output(short, p))


def test_trim_code_moves_the_output_by_its_step():
    p = design_parameters()
    step = model.output(6.0, p, code=33) - model.output(6.0, p, code=32)
    assert step == pytest.approx(model.OUTPUT_GAIN * -8e-9)


def test_loop_offset_follows_the_translinear_analysis():
    delta, overdrive, current = 1e-3, 0.35, 10e-6
    assert model.squarer_with_offset(0.0, "a", delta, overdrive) == pytest.approx(2 * 4 * 2.55e-6 * delta / overdrive)
    without = model.squarer_with_offset(current, "a", 0.0, overdrive)
    assert without == pytest.approx(model.square(current, "a"))
    gain = (model.squarer_with_offset(current, "a", delta, overdrive)
            - model.squarer_with_offset(0.0, "a", delta, overdrive)) / without
    assert gain == pytest.approx(1 - delta / overdrive)


def test_loop_sigma_of_four_devices():
    assert model.loop_offset_sigma([("n", 100.0)] * 4) == pytest.approx(2 * 8.2e-3 / 10)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Parameters.load(str(tmp_path / "parameters.json"))


def test_parameter_file_without_a_law_fails(tmp_path):
    path = tmp_path / "parameters.json"
    design_parameters().save(str(path))
    text = path.read_text().replace('"law_o"', '"law_x"')
    path.write_text(text)
    with pytest.raises(model.ModelError, match="law_o"):
        model.Parameters.load(str(path))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"laws": {')
    with pytest.raises(model.ModelError):
        model.Parameters.load(str(path))


def test_parameters_survive_their_file(tmp_path):
    path = tmp_path / "parameters.json"
    p = design_parameters()
    p.save(str(path))
    assert model.output(X, model.Parameters.load(str(path))) == pytest.approx(model.output(X, p))


def test_band_noise_of_a_flat_density():
    frequencies = np.logspace(3, 6, 31)
    assert model.band_noise(frequencies, np.full(31, 1e-12)) == pytest.approx(1e-12 * math.sqrt(50e3), rel=1e-6)
    assert model.band_noise(frequencies, np.full(31, 2e-12)) == pytest.approx(2e-12 * math.sqrt(50e3), rel=1e-6)


def test_band_noise_fails_on_bad_density():
    frequencies = np.logspace(3, 6, 31)
    with pytest.raises(model.ModelError):
        model.band_noise(frequencies, np.full(31, -1e-12))
    with pytest.raises(model.ModelError):
        model.band_noise(np.logspace(4.6, 6, 31), np.full(31, 1e-12))


# raw files written by ngspice itself from tests/cases/rawcases.sp, once per session into a
# temporary folder; a missing or failing ngspice fails these tests

@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rawcases")
    shutil.copy(os.path.join(CASES, "rawcases.sp"), folder)
    result = subprocess.run(["ngspice", "-b", "rawcases.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_ngspice_exponential_reads_back_one_db(ngspice_raw):
    path = os.path.join(ngspice_raw, "exponential.raw")
    data = read_raw(path)
    x = [current / 10e-6 for current in column(data, "ictl", path)]
    peak, signed = measure.peak_error_db(x, column(data, "iout", path))
    assert signed == pytest.approx(1.0, abs=0.02)
    assert peak == pytest.approx(1.0, abs=0.02)


def test_ngspice_noise_of_a_resistor(ngspice_raw):
    path = os.path.join(ngspice_raw, "noise.raw")
    data = read_raw(path)
    density = np.asarray(column(data, "onoise_spectrum", path))
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3 * 1e6 / (1e3 + 1e6))
    assert density == pytest.approx(expected, rel=1e-3)
    assert model.band_noise(column(data, "frequency", path), density) == pytest.approx(expected * math.sqrt(50e3),
                                                                                         rel=1e-3)


def test_truncated_ngspice_raw_fails(tmp_path, ngspice_raw):
    text = open(os.path.join(ngspice_raw, "exponential.raw")).read()
    path = tmp_path / "short.raw"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_raw(str(path))


def test_coefficient_error_of_the_design_and_of_a_doubled_mirror():
    assert model.coefficient_error_pct(model.coefficients(design_parameters())) < 0.2
    assert model.coefficient_error_pct(model.coefficients(design_parameters(summer_2=5.0))) == pytest.approx(100, abs=0.5)


def test_ratio_term_is_zero_at_design_ratios_and_catches_a_unit_mirror():
    assert model.ratio_error_db(design_parameters()) == pytest.approx(0.0, abs=1e-9)
    # the x3 summing mirror made x1: the quartic term falls to a third
    assert model.ratio_error_db(design_parameters(summer_b=1.0)) > 3.0
    # a 0.5 % short ja copy moves the fourth power by about 2 %
    assert 0.1 < model.ratio_error_db(design_parameters(ratio_a=0.995 * model.SCALER_RATIO["a"])) < 0.4


def test_mirror_term_leaves_the_scaler_copies_out():
    short_copy = design_parameters(ratio_a=0.995 * model.SCALER_RATIO["a"])
    assert model.ratio_error_db(short_copy, scaler=False) == pytest.approx(0.0, abs=1e-9)
    assert model.ratio_error_db(design_parameters(summer_b=1.0), scaler=False) > 3.0


def test_common_bias_error_goes_as_ib_to_the_minus_seven_at_the_top():
    from gainlaw import model_sweeps
    p = design_parameters()
    nominal = model_sweeps.perturbed_output(9.0, p, {})
    high = model_sweeps.perturbed_output(9.0, p, {"bias_common": 0.01})
    assert -0.075 < high / nominal - 1 < -0.060
    low = model_sweeps.perturbed_output(4.4, p, {"bias_common": 0.01})
    assert abs(low / model_sweeps.perturbed_output(4.4, p, {}) - 1) < abs(high / nominal - 1)


def test_error_growing_with_the_input_equals_an_offset_at_the_top_only():
    from gainlaw import model_sweeps
    p = design_parameters()
    for cell in ("a", "b", "2", "o"):
        grown = model_sweeps.perturbed_output(model_sweeps.TOP_X, p, {"grow_" + cell: 10e-9})
        offset = model_sweeps.perturbed_output(model_sweeps.TOP_X, p, {"offset_" + cell: 10e-9})
        assert grown == pytest.approx(offset, rel=1e-9)
        low_grown = model_sweeps.perturbed_output(5.0, p, {"grow_" + cell: 10e-9})
        low_offset = model_sweeps.perturbed_output(5.0, p, {"offset_" + cell: 10e-9})
        base = model_sweeps.perturbed_output(5.0, p, {})
        assert abs(low_grown - base) < abs(low_offset - base)
