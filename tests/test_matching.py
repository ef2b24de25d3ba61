import math
import re

import pytest

from gainlaw import matching, measure
from gainlaw.measure import MeasureError
from rawcase import write_raw

KNOBS = ["qa", "qb", "q2", "qo", "la", "lb", "l2", "lo", "pb", "ja", "j2", "j1", "xu", "xt", "x25", "xg", "iref"]
FIGURES = ["off_sqa_na", "off_sqb_na", "off_sq2_na", "off_sqo_na",
           "top_sqa_na", "top_sqb_na", "top_sq2_na", "top_sqo_na", "ib_common_pct",
           "ib_own_sqa_pct", "ib_own_sqb_pct", "ib_own_sq2_pct", "ib_own_sqo_pct",
           "ratio_ja", "ratio_j2", "ratio_j1", "ratio_xu", "ratio_xt", "ratio_x2p5", "ratio_gain"]


def write_sweep(path, gain=1.0, offset=0.0):
    xs = [4.3 + 0.02 * step for step in range(240)]
    write_raw(path, {
        "ictl": [10e-6 * x for x in xs],
        "iout": [measure.ideal_output(x) * gain + offset for x in xs],
    }, plotname="Transient Analysis")


def write_sample(folder, figures, gain=1.0, nominal=False):
    folder.mkdir()
    lines = ["Doing analysis at TEMP = 27.000000"] + [f"{name} = {value:.10e}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    write_sweep(folder / "matching_sample.raw", gain)
    if nominal:
        write_sweep(folder / "matching_nominal.raw")
        for knob in KNOBS:
            if knob in ("qa", "iref"):
                write_sweep(folder / f"matching_{knob}.raw", gain=1.01)
            else:
                write_sweep(folder / f"matching_{knob}.raw", offset=5e-9)


def sample_set(tmp_path, offsets=(0.0, 10.0, 20.0), gains=(0.99, 1.0, 1.01), common=(0.0, 0.0, 0.0)):
    tmp_path.mkdir(exist_ok=True)
    for index, (offset, gain) in enumerate(zip(offsets, gains)):
        figures = {name: 1.0 for name in FIGURES}
        figures["off_sqa_na"] = offset
        figures["ib_common_pct"] = common[index]
        figures["ratio_ja"] = 0.079 * (1 + 0.01 * (index - 1))
        write_sample(tmp_path / f"tt_sample_{index + 1}", figures, gain, nominal=index == 0)
    return tmp_path


def gain_residual_db(x, error=0.01):
    nominal = measure.ideal_output(x)
    shift = error * measure.ideal_output(matching.TRIM_X)
    return 20 * math.log10((nominal * (1 + error) - shift) / nominal)


def test_constant_current_is_trimmed_away():
    nominal = [measure.ideal_output(x) for x in matching.GRID]
    shifted = [value + 20e-9 for value in nominal]
    assert max(abs(value) for value in matching.trimmed_residual(shifted, nominal)) < 1e-9


def test_gain_error_survives_the_trim_with_its_sign():
    nominal = [measure.ideal_output(x) for x in matching.GRID]
    high = matching.trimmed_residual([value * 1.01 for value in nominal], nominal)
    low = matching.trimmed_residual([value * 0.99 for value in nominal], nominal)
    assert high[-1] == pytest.approx(gain_residual_db(9.0), rel=1e-3)
    assert high[-1] > 0.08 and low[-1] < -0.08
    assert high[0] == pytest.approx(0.0, abs=1e-9)


def test_table_from_samples(tmp_path):
    result = matching.analyse(str(sample_set(tmp_path)))
    rows = {row["name"]: row for row in result["rows"]}
    assert result["samples"] == 3
    assert rows["SQa offset"]["sigma"] == pytest.approx(10.0)
    assert rows["ja copy of ICTL"]["sigma"] == pytest.approx(1.0, rel=1e-6)
    assert rows["SQa offset"]["db_per_sigma"] == pytest.approx(gain_residual_db(9.0), rel=0.01)
    assert rows["SQb offset"]["db_per_sigma"] < 1e-6
    assert rows["SQa offset"]["share"] == pytest.approx(1.0)
    assert result["sum_peak_db"] == pytest.approx(gain_residual_db(9.0), rel=0.01)
    assert result["sum_peak_x"] == pytest.approx(9.0, abs=0.03)
    assert result["measured_peak_db"] == pytest.approx(gain_residual_db(9.0), rel=0.02)
    assert "| SQa offset | 10.0 nA |" in matching.report(result)


def test_worst_sample_in_either_order(tmp_path):
    first = matching.analyse(str(sample_set(tmp_path / "a", gains=(1.0, 1.02, 0.995))))
    second = matching.analyse(str(sample_set(tmp_path / "b", gains=(1.0, 0.995, 1.02))))
    assert first["worst_sample"] == "tt_sample_2"
    assert second["worst_sample"] == "tt_sample_3"
    assert first["worst_db"] == pytest.approx(second["worst_db"])
    assert first["worst_db"] == pytest.approx(gain_residual_db(9.0, 0.02), rel=0.01)


def test_missing_figure_fails(tmp_path):
    sample_set(tmp_path)
    log = tmp_path / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("off_sqb_na", "garbled"))
    with pytest.raises(MeasureError, match="off_sqb_na"):
        matching.analyse(str(tmp_path))


def test_missing_nominal_and_sweep_fail(tmp_path):
    sample_set(tmp_path)
    (tmp_path / "tt_sample_3" / "matching_sample.raw").unlink()
    assert matching.main(["matching", str(tmp_path)]) == 1
    (tmp_path / "tt_sample_1" / "matching_nominal.raw").unlink()
    with pytest.raises(MeasureError, match="nominal"):
        matching.analyse(str(tmp_path))
    assert matching.main(["matching", str(tmp_path / "none")]) == 1


def test_report_names_its_generator_and_lists_every_attempt(tmp_path):
    text = matching.report(matching.analyse(str(sample_set(tmp_path))))
    assert text.splitlines()[0].startswith("<!-- generated by python3 -m gainlaw.matching")
    rows = [line for line in text.splitlines() if re.match(r"\| \d+ \|", line)]
    assert len(rows) == len(matching.ATTEMPTS)
    assert rows[0].startswith("| 1 | ") and "660 uA" in rows[0]


def test_samples_explained_by_their_own_readings(tmp_path):
    result = matching.analyse(str(sample_set(tmp_path)))
    assert result["measured_peak_db"] > 0.08
    assert result["unexplained_peak_db"] < 0.02 * result["measured_peak_db"]
    assert all(point["sum"] == pytest.approx(point["measured"], rel=0.02) for point in result["table"][1:])


def test_gain_that_no_reading_shows_stays_unexplained(tmp_path):
    result = matching.analyse(str(sample_set(tmp_path, offsets=(10.0, 10.0, 10.0))))
    assert result["sum_at_measured_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["unexplained_peak_db"] == pytest.approx(result["measured_peak_db"], rel=1e-6)
    assert "differ by more than 10%" in matching.report(result)


def test_common_bias_error_in_percent_as_printed(tmp_path):
    result = matching.analyse(str(sample_set(tmp_path, common=(-0.5, 0.0, 0.5))))
    rows = {row["name"]: row for row in result["rows"]}
    assert rows["common IB from the bias master"]["sigma"] == pytest.approx(0.5)
    assert "| common IB from the bias master | 0.50% |" in matching.report(result)


def test_reference_sensitivity_untrimmed_and_trimmed(tmp_path):
    result = matching.analyse(str(sample_set(tmp_path)))
    assert result["iref_db"][matching.TOP_X] == pytest.approx(20 * math.log10(1.01), rel=1e-3)
    assert result["iref_trimmed_db"] == pytest.approx(gain_residual_db(matching.TOP_X), rel=0.01)


def test_own_bias_acts_against_its_mirror(tmp_path):
    sample_set(tmp_path)
    for index, value in enumerate((-1.0, 0.0, 1.0)):
        log = tmp_path / f"tt_sample_{index + 1}" / "run.log"
        log.write_text(log.read_text().replace("ib_own_sqa_pct = 1.0000000000e+00", f"ib_own_sqa_pct = {value:.10e}"))
    (tmp_path / "tt_sample_1" / "matching_xu.raw").unlink()
    write_sweep(tmp_path / "tt_sample_1" / "matching_xu.raw", gain=1.01)
    result = matching.analyse(str(tmp_path))
    rows = {row["name"]: row for row in result["rows"]}
    assert rows["SQa's own IB"]["sigma"] == pytest.approx(1.0)
    assert rows["SQa's own IB"]["at_peak"] == pytest.approx(-gain_residual_db(result["measured_peak_x"]), rel=0.01)
