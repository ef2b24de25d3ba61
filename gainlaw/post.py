"""Figures from the raw files that the benches write, printed as 'name = value'.

Run as `python3 -m gainlaw.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
A missing, garbled or truncated raw file ends with exit status 1 and no figure.
"""

import os
import sys

from gainlaw import measure
from gainlaw.rawfile import RawFileError, column, read_raw

CONTROL_UNIT = 10e-6


def transfer_currents(path):
    data = read_raw(path)
    control = column(data, "ictl", path)
    output = column(data, "iout", path)
    x_values = [current / CONTROL_UNIT for current in control]
    return x_values, output


def transfer(folder):
    x_values, output = transfer_currents(os.path.join(folder, "transfer.raw"))
    peak, signed = measure.peak_error_db(x_values, output)
    wide, _ = measure.peak_error_db(x_values, output, measure.WIDE_SPAN)
    errors = measure.within(x_values, measure.db_error(x_values, output), measure.SPAN)
    return {
        "err_peak_db": peak,
        "err_signed_db": signed,
        "err_low_db": min(errors),
        "err_high_db": max(errors),
        "err_peak_wide_db": wide,
    }


def mismatch(folder):
    figures = {}
    for suffix in ("", "_hot", "_cold"):
        x_values, output = transfer_currents(os.path.join(folder, f"mismatch{suffix}.raw"))
        peak, signed = measure.peak_error_db(x_values, output)
        figures[f"err_peak{suffix}_db"] = peak
        figures[f"err_signed{suffix}_db"] = signed
    return figures


def wake_figures(path):
    data = read_raw(path)
    times = column(data, "time", path)
    output = column(data, "iout", path)
    enable = column(data, "pd", path)
    release = measure.crossing(times, enable, max(enable) / 2)
    final = measure.final_value(times, output, 2e-6)
    settle = measure.settle_time(times, output, release, final, 1.0)
    overshoot = measure.overshoot_db(times, output, release, final)
    return settle * 1e6, overshoot, final * 1e6


def wakeup(folder):
    settle, overshoot, final = wake_figures(os.path.join(folder, "wakeup.raw"))
    figures = {"settle_us": settle, "overshoot_db": overshoot, "final_ua": final}
    nine = os.path.join(folder, "wakeup9.raw")
    if os.path.exists(nine):
        settle, overshoot, final = wake_figures(nine)
        figures.update({"settle_x9_us": settle, "overshoot_x9_db": overshoot, "final_x9_ua": final})
    return figures


def step(folder):
    worst = 0.0
    figures = {}
    for name in ("step_low", "step_high"):
        path = os.path.join(folder, name + ".raw")
        data = read_raw(path)
        times = column(data, "time", path)
        output = column(data, "iout", path)
        start = column(data, "tstep", path)[0]
        overshoot = measure.step_overshoot_pct(times, output, start, 0.5e-6)
        figures[name + "_overshoot_pct"] = overshoot
        worst = max(worst, overshoot)
    figures["overshoot_pct"] = worst
    return figures


BENCHES = {"transfer": transfer, "mismatch": mismatch, "wakeup": wakeup, "step": step}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m gainlaw.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except (RawFileError, measure.MeasureError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
