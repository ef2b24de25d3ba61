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


def test_wakeup_figures(tmp_path):
    times = [20e-6 * k / 4000 for k in range(4001)]
    release = 1e-6
    final = 12e-6
    tau = 1e-6
    output = []
    for time in times:
        if time < release + 2e-6:
            output.append(1e-12)
        else:
            output.append(final * (1 - math.exp(-(time - release - 2e-6) / tau)))
    enable = [3.3 if time < release else 0.0 for time in times]
    write_raw(tmp_path / "wakeup.raw", {"time": times, "iout": output, "pd": enable}, "Transient Analysis")
    figures = post.wakeup(str(tmp_path))
    expected = 2e-6 - tau * math.log(1 - 10 ** (-1 / 20))
    assert abs(figures["settle_us"] - expected * 1e6) < 0.02
    assert figures["overshoot_db"] < 0.001


def test_mismatch_reads_all_three_temperatures(tmp_path):
    transfer_case(tmp_path / "mismatch.raw", error_db=0.3)
    transfer_case(tmp_path / "mismatch_hot.raw", error_db=-1.1)
    transfer_case(tmp_path / "mismatch_cold.raw", error_db=0.7)
    figures = post.mismatch(str(tmp_path))
    assert abs(figures["err_signed_db"] - 0.3) < 0.02
    assert abs(figures["err_signed_hot_db"] + 1.1) < 0.02
    assert abs(figures["err_peak_cold_db"] - 0.7) < 0.02


def test_mismatch_without_the_hot_sweep_fails(tmp_path):
    transfer_case(tmp_path / "mismatch.raw")
    transfer_case(tmp_path / "mismatch_cold.raw")
    assert post.main(["post", "mismatch", str(tmp_path)]) == 1
