import math

import pytest

from gainlaw import measure, post
from gainlaw.rawfile import RawFileError, read_raw
from rawcase import write_raw


def transfer_case(path, error_db=0.25, stop=9.0):
    xs = [3.2 + 0.05 * k for k in range(int(round((stop - 3.2) / 0.05)) + 1)]
    write_raw(path, {
        "v-sweep": [10e-6 * x for x in xs],
        "ictl": [10e-6 * x for x in xs],
        "iout": [measure.ideal_output(x) * 10 ** (error_db / 20) for x in xs],
    })


def test_transfer_figures(tmp_path):
    transfer_case(tmp_path / "transfer.raw", error_db=0.25)
    figures = post.transfer(str(tmp_path))
    assert abs(figures["err_peak_db"] - 0.25) < 0.02
    assert abs(figures["err_peak_wide_db"] - 0.25) < 0.02


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "transfer.raw"
    transfer_case(path)
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(str(path))
    assert post.main(["post", "transfer", str(tmp_path)]) == 1


def test_truncated_at_line_boundary_fails(tmp_path):
    path = tmp_path / "transfer.raw"
    transfer_case(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")
    with pytest.raises(RawFileError):
        read_raw(str(path))


def test_missing_and_garbled_raw_fail(tmp_path, capsys):
    assert post.main(["post", "transfer", str(tmp_path)]) == 1
    path = tmp_path / "transfer.raw"
    transfer_case(path)
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    with pytest.raises(RawFileError):
        read_raw(str(path))
    assert post.main(["post", "transfer", str(tmp_path)]) == 1
    assert "err_peak_db" not in capsys.readouterr().out


def test_missing_vector_fails(tmp_path):
    write_raw(tmp_path / "transfer.raw", {"v-sweep": [1.0, 2.0], "ictl": [1e-5, 2e-5]})
    with pytest.raises(RawFileError, match="iout"):
        post.transfer(str(tmp_path))


def trim_case(path, residue_db=0.03, best=20, jump_at=None, clip_at=None):
    """Output falling 10 nA (about 0.09 dB) a code at x = 4.4, the target met at `best` plus residue_db."""
    lsb = 10e-9
    target = measure.ideal_output(4.4) * 10 ** ((post.TRIM_TARGET_DB + residue_db) / 20)
    output = []
    for code in range(64):
        current = target - lsb * (code - best)
        if jump_at is not None and code >= jump_at:
            current -= lsb
        if clip_at is not None and code >= clip_at:
            current = 1e-12
        output.append(current)
    write_raw(path, {
        "trim_codes": [float(code) for code in range(64)],
        "trim_ictl": [44e-6] * 64,
        "trim_iout": output,
    })


def mismatch_case(folder, errors=(0.3, -1.1, 0.7), **trim):
    for suffix, error in zip(("", "_hot", "_cold"), errors):
        transfer_case(folder / f"mismatch{suffix}.raw", error_db=error)
    trim_case(folder / "trim.raw", **trim)


def test_mismatch_reads_all_three_temperatures(tmp_path):
    mismatch_case(tmp_path, errors=(0.3, -1.1, 0.7))
    figures = post.mismatch(str(tmp_path))
    assert abs(figures["err_signed_db"] - 0.3) < 0.02
    assert abs(figures["err_signed_hot_db"] + 1.1) < 0.02
    assert abs(figures["err_peak_cold_db"] - 0.7) < 0.02
    assert abs(figures["trim_drift_hot_db"] + 1.4) < 0.02
    assert abs(figures["trim_drift_cold_db"] - 0.4) < 0.02


def test_mismatch_trim_residue_keeps_its_sign(tmp_path):
    mismatch_case(tmp_path, residue_db=0.03)
    assert abs(post.mismatch(str(tmp_path))["trim_residue_db"] - 0.03) < 0.002
    mismatch_case(tmp_path, residue_db=-0.04)
    assert abs(post.mismatch(str(tmp_path))["trim_residue_db"] + 0.04) < 0.002


def test_mismatch_largest_step(tmp_path):
    mismatch_case(tmp_path)
    assert abs(post.mismatch(str(tmp_path))["trim_step_lsb"] - 1.0) < 1e-6
    mismatch_case(tmp_path, jump_at=41)
    assert abs(post.mismatch(str(tmp_path))["trim_step_lsb"] - 2 * 63 / 64) < 1e-6


def test_mismatch_step_ignores_clipped_codes(tmp_path):
    mismatch_case(tmp_path, clip_at=50)
    assert abs(post.mismatch(str(tmp_path))["trim_step_lsb"] - 1.0) < 1e-6
    mismatch_case(tmp_path, clip_at=5)
    assert post.main(["post", "mismatch", str(tmp_path)]) == 1


def test_mismatch_step_in_db(tmp_path):
    mismatch_case(tmp_path, residue_db=0.03)
    chosen = measure.ideal_output(4.4) * 10 ** ((post.TRIM_TARGET_DB + 0.03) / 20)
    expected = 20 * math.log10(1 + 10e-9 / chosen)
    assert abs(post.mismatch(str(tmp_path))["trim_step_db"] - expected) < 1e-6
    mismatch_case(tmp_path, jump_at=41)
    expected = 20 * math.log10(1 + 10e-9 * 64 / 63 / chosen)
    assert abs(post.mismatch(str(tmp_path))["trim_step_db"] - expected) < 1e-6


def test_mismatch_garbled_trim_sweep_fails(tmp_path, capsys):
    mismatch_case(tmp_path)
    path = tmp_path / "trim.raw"
    path.write_text(path.read_text().replace("e-0", "x-0", 1))
    assert post.main(["post", "mismatch", str(tmp_path)]) == 1
    assert "trim_step_db" not in capsys.readouterr().out


def test_mismatch_without_the_hot_sweep_fails(tmp_path):
    mismatch_case(tmp_path)
    (tmp_path / "mismatch_hot.raw").unlink()
    assert post.main(["post", "mismatch", str(tmp_path)]) == 1


def test_mismatch_without_the_trim_sweep_fails(tmp_path, capsys):
    mismatch_case(tmp_path)
    (tmp_path / "trim.raw").unlink()
    assert post.main(["post", "mismatch", str(tmp_path)]) == 1
    assert "trim_step_lsb" not in capsys.readouterr().out


def test_mismatch_short_trim_sweep_fails(tmp_path):
    mismatch_case(tmp_path)
    write_raw(tmp_path / "trim.raw", {
        "trim_codes": [float(code) for code in range(32)],
        "trim_ictl": [44e-6] * 32,
        "trim_iout": [1e-6 - 1e-9 * code for code in range(32)],
    })
    assert post.main(["post", "mismatch", str(tmp_path)]) == 1


WAKE_RELEASE_TIMES = (1e-6, 19e-6, 37e-6, 55e-6, 73e-6)
WAKE_ENTRY_TIMES = (18e-6, 36e-6, 54e-6, 72e-6)
WAKE_END = 90e-6


def wake_case(path, final=5e-6, tau=0.5e-6, bump=None, kick=None, release_times=WAKE_RELEASE_TIMES):
    """PD released five times and entered four times; each release rises 2 us after PD falls."""
    times = [WAKE_END * k / 9000 for k in range(9001)]
    output = []
    enable = []
    for time in times:
        released = [release for release in release_times if release <= time]
        entered = [entry for entry in WAKE_ENTRY_TIMES if entry <= time]
        if not released or (entered and entered[-1] > released[-1]):
            enable.append(3.3)
            current = 1e-12
            if kick is not None and entered and entered[-1] == WAKE_ENTRY_TIMES[kick[0]] and time - entered[-1] < 0.5e-6:
                current = final * kick[1]
            output.append(current)
            continue
        enable.append(0.0)
        release = released[-1]
        current = 1e-12
        if time >= release + 2e-6:
            current = final * (1 - math.exp(-(time - release - 2e-6) / tau))
        if bump is not None and release == release_times[bump[0]]:
            current += final * bump[1] * math.exp(-(((time - release - bump[2]) / 1e-6) ** 2))
        output.append(max(current, 1e-12))
    write_raw(path, {"time": times, "iout": output, "pd": enable}, "Transient Analysis")


def wake_set(folder, reference=5e-6, **options):
    times = [10e-6 * k / 1000 for k in range(1001)]
    write_raw(folder / "wakeup_ref.raw", {"time": times, "iout": [reference] * len(times)}, "Transient Analysis")
    wake_case(folder / "wakeup.raw", **options)


def test_wakeup_settling_of_every_release(tmp_path):
    wake_set(tmp_path)
    figures = post.wakeup(str(tmp_path))
    expected = 2e-6 - 0.5e-6 * math.log(1 - 10 ** (-1 / 20))
    assert abs(figures["settle_us"] - expected * 1e6) < 0.02
    assert figures["overshoot_db"] < 0.001
    assert figures["settled_err_db"] < 0.01
    assert figures["entry_peak_ratio"] <= 1.0
    for number in range(1, 6):
        assert abs(figures[f"settle_release{number}_us"] - expected * 1e6) < 0.02


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_wakeup_takes_the_worst_release(tmp_path, first, second):
    wake_set(tmp_path, bump=(first, 0.8, 4e-6))
    figures = post.wakeup(str(tmp_path))
    assert figures[f"overshoot_release{first + 1}_db"] > 1.0
    assert figures[f"overshoot_release{second + 1}_db"] < 0.001
    assert figures["overshoot_db"] == figures[f"overshoot_release{first + 1}_db"]


def test_wakeup_settled_current_against_the_reference(tmp_path):
    wake_set(tmp_path, reference=5.5e-6)
    figures = post.wakeup(str(tmp_path))
    assert abs(figures["settled_err_db"] - 20 * math.log10(5.5 / 5)) < 0.01
    assert abs(figures["settled_ratio"] - 5 / 5.5) < 1e-4
    assert abs(figures["final_ua"] - 5.5) < 1e-6


def test_wakeup_entry_ends_at_a_short_pulse_release(tmp_path):
    # a 0.5 us pulse whose release overshoots 0.3 us later, still inside the 1 us entry window
    times = (1e-6, 19e-6, 36.5e-6, 55e-6, 73e-6)
    wake_set(tmp_path, bump=(2, 1.5, 0.3e-6), release_times=times)
    figures = post.wakeup(str(tmp_path))
    assert figures["entry_peak_ratio"] <= 1.0
    assert figures["overshoot_release3_db"] > 1.0


def test_wakeup_entry_kick(tmp_path):
    wake_set(tmp_path, kick=(1, 9.0))
    figures = post.wakeup(str(tmp_path))
    assert abs(figures["entry_peak_ratio"] - 9.0) < 0.01


@pytest.mark.parametrize("kick, expected", [(1.00002, 1.0), (1.0003, 1.0003)])
def test_wakeup_entry_ratio_resolution(tmp_path, kick, expected):
    wake_set(tmp_path, kick=(0, kick))
    figures = post.wakeup(str(tmp_path))
    assert figures["entry_peak_ratio"] == expected


def test_wakeup_missing_record_fails(tmp_path):
    wake_set(tmp_path)
    (tmp_path / "wakeup_ref.raw").unlink()
    assert post.main(["post", "wakeup", str(tmp_path)]) == 1


def test_wakeup_with_a_release_missing_fails(tmp_path):
    wake_set(tmp_path)
    path = tmp_path / "wakeup.raw"
    data = read_raw(str(path))
    cut = [k for k, time in enumerate(data["time"]) if time < 50e-6]
    write_raw(path, {name: [data[name][k] for k in cut] for name in ("time", "iout", "pd")}, "Transient Analysis")
    with pytest.raises(measure.MeasureError, match="releases"):
        post.wakeup(str(tmp_path))


def start_case(folder, case, ramp_end, delay=1e-6, tau=0.5e-6, peak=0.0, final=5e-6, end=None):
    end = end or ramp_end + 15e-6
    times = [end * k / 3000 for k in range(3001)]
    output = []
    for time in times:
        age = (time - ramp_end - delay) / tau
        value = 1e-12 if age < 0 else final * (1 - math.exp(-age)) + final * peak * age * math.exp(1 - age)
        output.append(value)
    write_raw(folder / f"startup_{case}.raw",
              {"time": times, "iout": output, "rampend": [ramp_end] * len(times)}, "Transient Analysis")


def start_set(folder, reference=5e-6, **delays):
    times = [5e-6 * k / 500 for k in range(501)]
    write_raw(folder / "startup_ref.raw", {"time": times, "iout": [reference] * len(times)}, "Transient Analysis")
    for case, ramp_end in (("ramp", 10e-6), ("zero", 1e-8), ("slow", 50e-6)):
        start_case(folder, case, ramp_end, delay=delays.get(case, 1e-6))


@pytest.mark.parametrize("slow_case", ["zero", "slow"])
def test_startup_takes_the_slowest_case(tmp_path, slow_case):
    start_set(tmp_path, **{slow_case: 4e-6})
    figures = post.startup(str(tmp_path))
    expected = -0.5e-6 * math.log(1 - 10 ** (-1 / 20))
    assert abs(figures[f"settle_{slow_case}_us"] - (4e-6 + expected) * 1e6) < 0.02
    assert abs(figures["settle_ramp_us"] - (1e-6 + expected) * 1e6) < 0.02
    assert figures["settle_us"] == figures[f"settle_{slow_case}_us"]


def test_startup_peak(tmp_path):
    start_set(tmp_path)
    start_case(tmp_path, "zero", 1e-8, peak=1.0)
    figures = post.startup(str(tmp_path))
    assert figures["peak_zero_db"] > 2.0
    assert figures["peak_ramp_db"] < 0.001
    assert figures["peak_db"] == figures["peak_zero_db"]


def test_startup_settles_against_the_steady_supply(tmp_path):
    start_set(tmp_path, reference=5e-6 * 10 ** (0.5 / 20))
    figures = post.startup(str(tmp_path))
    expected = -0.5e-6 * math.log(1 - 10 ** (-0.5 / 20))
    assert abs(figures["settle_ramp_us"] - (1e-6 + expected) * 1e6) < 0.02
    assert abs(figures["final_err_zero_db"] + 0.5) < 0.01
    start_set(tmp_path, reference=5e-6 * 10 ** (1.5 / 20))
    with pytest.raises(measure.MeasureError, match="never settles"):
        post.startup(str(tmp_path))
    start_set(tmp_path, reference=5e-6 * 10 ** (-1.5 / 20))
    with pytest.raises(measure.MeasureError, match="never settles"):
        post.startup(str(tmp_path))


def test_startup_missing_case_or_short_record_fails(tmp_path):
    start_set(tmp_path)
    (tmp_path / "startup_ref.raw").unlink()
    assert post.main(["post", "startup", str(tmp_path)]) == 1
    start_set(tmp_path)
    (tmp_path / "startup_slow.raw").unlink()
    assert post.main(["post", "startup", str(tmp_path)]) == 1
    start_case(tmp_path, "slow", 50e-6, end=51e-6)
    assert post.main(["post", "startup", str(tmp_path)]) == 1


def loss_case(folder, bumps=(0.0, 0.0, 0.0), pin_peak=1.9, supply=3.3, final=5e-6, tau=0.5e-6, drop_peak=None):
    times = [81e-6 * k / 8100 for k in range(8101)]
    arrivals = (10e-6, 31e-6, 61e-6)
    missing = ((0.0, 10e-6), (30e-6, 31e-6), (51e-6, 61e-6))
    output = []
    enable = []
    control = []
    for time in times:
        absent = any(start <= time < end for start, end in missing)
        enable.append(0.0 if absent else 1.0)
        control.append(pin_peak if absent and time > 52e-6 else 1.6)
        last = max([(arrival, bump) for arrival, bump in zip(arrivals, bumps) if arrival <= time], default=None)
        if drop_peak is not None and 30e-6 <= time < 31e-6:
            output.append(final * (1 + (drop_peak - 1) * (time - 30e-6) / 1e-6))
            continue
        if absent or last is None or time < last[0] + 2e-6:
            output.append(1e-12)
            continue
        age = (time - last[0] - 2e-6) / tau
        output.append(final * (1 - math.exp(-age)) + final * last[1] * age * math.exp(1 - age))
    write_raw(folder / "biasloss.raw", {
        "time": times, "iout": output, "enable": enable, "victl": control,
        "viref": [1.2] * len(times), "supply": [supply] * len(times)}, "Transient Analysis")


@pytest.mark.parametrize("bumps, worst", [((0.8, 0.0, 0.3), "late"), ((0.3, 0.0, 0.8), "return")])
def test_biasloss_takes_the_worst_arrival(tmp_path, bumps, worst):
    loss_case(tmp_path, bumps=bumps)
    figures = post.biasloss(str(tmp_path))
    other = "return" if worst == "late" else "late"
    assert figures[f"overshoot_{worst}_db"] > 2.0
    assert 0.3 < figures[f"overshoot_{other}_db"] < 1.0
    assert figures["overshoot_db"] == figures[f"overshoot_{worst}_db"]
    expected = 2e-6 - 0.5e-6 * math.log(1 - 10 ** (-1 / 20))
    assert figures["settle_us"] >= expected * 1e6 - 0.02


def test_biasloss_output_held_while_the_reference_is_away(tmp_path):
    loss_case(tmp_path)
    assert post.biasloss(str(tmp_path))["drop_rise_db"] == 0.0


def test_biasloss_rise_during_a_drop(tmp_path):
    loss_case(tmp_path, drop_peak=2.0)
    figures = post.biasloss(str(tmp_path))
    assert figures["drop_rise_db"] == pytest.approx(20 * math.log10(2.0), abs=0.05)
    assert figures["overshoot_return_db"] < 1.0


def test_biasloss_pin_headroom(tmp_path):
    loss_case(tmp_path, pin_peak=3.5, supply=3.0)
    figures = post.biasloss(str(tmp_path))
    assert abs(figures["ictl_peak_v"] - 3.5) < 1e-9
    assert abs(figures["ictl_headroom_v"] + 0.5) < 1e-9


def test_biasloss_garbled_record_fails(tmp_path):
    loss_case(tmp_path)
    path = tmp_path / "biasloss.raw"
    path.write_text(path.read_text().replace("e-0", "q-0", 1))
    assert post.main(["post", "biasloss", str(tmp_path)]) == 1
