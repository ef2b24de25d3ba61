"""Figures from the raw files that the benches write, printed as 'name = value'.

Run as `python3 -m gainlaw.post BENCH [FOLDER]`; FOLDER defaults to $SIGNOFF_DIR.
A missing, garbled or truncated raw file ends with exit status 1 and no figure.
"""

import math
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


TRIM_CODES = 64
TRIM_TARGET_DB = -0.15
TRIM_X = 4.4
TRIM_FLOOR = 0.5
TRIM_MIN_CODES = 8


def error_at(x_values, errors, x):
    """Error at x, interpolated between the two samples around it."""
    for index in range(1, len(x_values)):
        low, high = x_values[index - 1], x_values[index]
        if low <= x <= high and high > low:
            fraction = (x - low) / (high - low)
            return errors[index - 1] + fraction * (errors[index] - errors[index - 1])
    raise measure.MeasureError(f"the sweep does not reach x = {x}")


def trim_sweep(path):
    """Largest step between neighbouring codes in LSB, the chosen code's miss of the target in dB,
    and the mean step in dB of the chosen code's Iout.

    Steps count only where both codes keep Iout above half the ideal at x = 4.4, because
    high codes take SQo's whole output and flatten against zero.
    """
    data = read_raw(path)
    codes = column(data, "trim_codes", path)
    control = column(data, "trim_ictl", path)
    output = column(data, "trim_iout", path)
    if [round(code) for code in codes] != list(range(TRIM_CODES)):
        raise measure.MeasureError(f"{path}: the sweep does not hold codes 0 to {TRIM_CODES - 1} in order")
    floor = TRIM_FLOOR * measure.ideal_output(TRIM_X)
    valid = [code for code in range(TRIM_CODES) if output[code] >= floor]
    if len(valid) < TRIM_MIN_CODES:
        raise measure.MeasureError(f"{path}: only {len(valid)} codes keep Iout above {floor:g} A")
    lsb = abs(output[valid[0]] - output[valid[-1]]) / (valid[-1] - valid[0])
    if lsb == 0:
        raise measure.MeasureError(f"{path}: the output does not move with the code")
    steps = [abs(output[code + 1] - output[code]) for code in valid if code + 1 in valid]
    errors = measure.db_error([current / CONTROL_UNIT for current in control],
                              [max(current, 1e-15) for current in output])
    misses = [error - TRIM_TARGET_DB for error in errors]
    chosen = min(range(TRIM_CODES), key=lambda code: abs(misses[code]))
    if chosen not in valid:
        raise measure.MeasureError(f"{path}: the chosen code {chosen} leaves Iout under {floor:g} A")
    step_db = 20 * math.log10(1 + sum(steps) / len(steps) / output[chosen])
    return max(steps) / lsb, misses[chosen], step_db


def mismatch(folder):
    figures = {}
    at_trim = {}
    for suffix in ("", "_hot", "_cold"):
        x_values, output = transfer_currents(os.path.join(folder, f"mismatch{suffix}.raw"))
        peak, signed = measure.peak_error_db(x_values, output)
        figures[f"err_peak{suffix}_db"] = peak
        figures[f"err_signed{suffix}_db"] = signed
        at_trim[suffix] = error_at(x_values, measure.db_error(x_values, output), TRIM_X)
    step, residue, step_db = trim_sweep(os.path.join(folder, "trim.raw"))
    figures["trim_step_lsb"] = step
    figures["trim_step_db"] = step_db
    figures["trim_residue_db"] = residue
    figures["trim_drift_hot_db"] = at_trim["_hot"] - at_trim[""]
    figures["trim_drift_cold_db"] = at_trim["_cold"] - at_trim[""]
    return figures


WAKE_RELEASES = 5
FINAL_WINDOW = 2e-6
ENTRY_WINDOW = 1e-6

# overshoot is printed to 0.01 dB, because signoff reads a figure under a thousandth of its limit
# as one that lost its unit prefix
OVERSHOOT_DIGITS = 2

# entry ratios are kept to 1e-4, ten times finer than the transient's reltol of 1e-3, because the
# solver's own ripple on a settled OUT reaches a few parts in 1e5
ENTRY_DIGITS = 4


def reference_current(path):
    data = read_raw(path)
    times = column(data, "time", path)
    output = column(data, "iout", path)
    return measure.final_value(times, output, 1e-6)


def releases(path):
    """Settling, overshoot and final current of each release, and the peak ratio of each entry."""
    data = read_raw(path)
    times = column(data, "time", path)
    output = column(data, "iout", path)
    enable = column(data, "pd", path)
    falls, rises = measure.edges(times, enable, max(enable) / 2)
    if len(falls) != WAKE_RELEASES or len(rises) != WAKE_RELEASES - 1:
        raise measure.MeasureError(
            f"{path}: {len(falls)} releases and {len(rises)} entries, expected {WAKE_RELEASES} and {WAKE_RELEASES - 1}")
    results = []
    for release in falls:
        end = measure.next_event(rises, release, times[-1])
        segment_times, segment_output = measure.between(times, output, release, end)
        final = measure.final_value(segment_times, segment_output, FINAL_WINDOW)
        settle = measure.settle_time(segment_times, segment_output, release, final, 1.0)
        overshoot = measure.overshoot_db(segment_times, segment_output, release, final)
        results.append((settle, overshoot, final))
    # an entry is judged only while PD is high, because a pulse shorter than the window ends in a
    # release whose own overshoot belongs to that release
    entries = []
    for rise in rises:
        release = measure.next_event(falls, rise, times[-1])
        ratio = measure.peak_ratio(times, output, rise, ENTRY_WINDOW, min(ENTRY_WINDOW, release - rise))
        entries.append(round(ratio, ENTRY_DIGITS))
    return results, entries


def wakeup(folder):
    # one control point a run; the rows at x = 4.4 and 9 run the same deck at their ictl
    reference = reference_current(os.path.join(folder, "wakeup_ref.raw"))
    results, peaks = releases(os.path.join(folder, "wakeup.raw"))
    errors = [measure.db_ratio(final, reference) for _, _, final in results]
    figures = {
        "settle_us": max(settle for settle, _, _ in results) * 1e6,
        "overshoot_db": round(max(overshoot for _, overshoot, _ in results), OVERSHOOT_DIGITS),
        "final_ua": reference * 1e6,
        "settled_err_db": abs(measure.worst(errors)),
        "settled_ratio": 10 ** (measure.worst(errors) / 20),
        "entry_peak_ratio": max(peaks),
    }
    for number, (settle, overshoot, _) in enumerate(results, 1):
        figures[f"settle_release{number}_us"] = settle * 1e6
        figures[f"overshoot_release{number}_db"] = round(overshoot, OVERSHOOT_DIGITS)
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


START_CASES = ("ramp", "zero", "slow")


def startup(folder):
    # settling is judged against the current at a steady supply, because a block resting in a
    # wrong state settles to its own wrong value
    reference = reference_current(os.path.join(folder, "startup_ref.raw"))
    figures = {"reference_ua": reference * 1e6}
    for case in START_CASES:
        path = os.path.join(folder, f"startup_{case}.raw")
        data = read_raw(path)
        times = column(data, "time", path)
        output = column(data, "iout", path)
        ramp_end = column(data, "rampend", path)[0]
        final = measure.final_value(times, output, FINAL_WINDOW)
        if ramp_end > times[-1] - FINAL_WINDOW:
            raise measure.MeasureError(f"{path}: the record ends inside the ramp")
        figures[f"settle_{case}_us"] = measure.settle_time(times, output, ramp_end, reference, 1.0) * 1e6
        figures[f"peak_{case}_db"] = round(measure.overshoot_db(times, output, 0.0, reference), OVERSHOOT_DIGITS)
        figures[f"final_{case}_ua"] = final * 1e6
        figures[f"final_err_{case}_db"] = measure.db_ratio(final, reference)
    figures["settle_us"] = max(figures[f"settle_{case}_us"] for case in START_CASES)
    figures["peak_db"] = max(figures[f"peak_{case}_db"] for case in START_CASES)
    return figures


def biasloss(folder):
    path = os.path.join(folder, "biasloss.raw")
    data = read_raw(path)
    times = column(data, "time", path)
    output = column(data, "iout", path)
    enable = column(data, "enable", path)
    control = column(data, "victl", path)
    reference = column(data, "viref", path)
    supply = column(data, "supply", path)
    drops, arrivals = measure.edges(times, enable, 0.5)
    if not arrivals or len(drops) != len(arrivals) - 1:
        raise measure.MeasureError(f"{path}: {len(arrivals)} arrivals and {len(drops)} drops of the reference")
    settles = []
    overshoots = []
    finals = []
    for arrival in arrivals:
        end = measure.next_event(drops, arrival, times[-1])
        segment_times, segment_output = measure.between(times, output, arrival, end)
        final = measure.final_value(segment_times, segment_output, FINAL_WINDOW)
        finals.append(final)
        settles.append(measure.settle_time(segment_times, segment_output, arrival, final, 1.0))
        overshoots.append(round(measure.overshoot_db(segment_times, segment_output, arrival, final), OVERSHOOT_DIGITS))
    # while the reference is away: OUT's peak against the value it had settled to before the drop
    rises = []
    for drop, before in zip(drops, finals):
        back = min(arrival for arrival in arrivals if arrival > drop)
        drop_times, drop_output = measure.between(times, output, drop, back)
        rises.append(round(measure.overshoot_db(drop_times, drop_output, drop, before), OVERSHOOT_DIGITS))
    return {
        "settle_us": max(settles) * 1e6,
        "overshoot_db": max(overshoots),
        "overshoot_late_db": overshoots[0],
        "overshoot_return_db": max(overshoots[1:], default=0.0),
        "drop_rise_db": max(rises),
        "final_ua": final * 1e6,
        "ictl_peak_v": max(control),
        "ictl_headroom_v": min(rail - pin for rail, pin in zip(supply, control)),
        "iref_peak_v": max(reference),
    }


BENCHES = {
    "transfer": transfer,
    "mismatch": mismatch,
    "wakeup": wakeup,
    "step": step,
    "startup": startup,
    "biasloss": biasloss,
}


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
