"""Matching table from the samples of the matching bench, written as doc/matching.md.

Run as `python3 -m gainlaw.matching FOLDER [OUTPUT]`, where FOLDER holds the bench's
sample folders (tt_sample_1, tt_sample_2 and so on). A sample folder without its
figures or sweep, or a set without the nominal sweeps, ends with exit status 1.
"""

import math
import os
import re
import sys

from gainlaw.measure import MeasureError
from gainlaw.rawfile import RawFileError, column, read_raw

CONTROL_UNIT = 10e-6
TRIM_X = 4.4
GRID = [4.4 + 0.05 * step for step in range(93)]

# resizing record: change, sum of sources at its peak (dB), measured sigma at its peak (dB),
# worst of 30 samples (dB), supply at x = 9 (uA), core gate area (um^2)
ATTEMPTS = [
    ("every matched squarer device at L = 20 um, a replica in every cell, SQa at 2.55 uA, x8 mirror",
     0.914, 0.853, 2.72, 659.6, 132341),
    ("SQa, SQb and SQ2 subtract copies of their own IB sources, SQa at 5.1 uA with ja doubled and a x4 mirror, "
     "every scaler and summer mirror at L = 20 um",
     0.602, 0.911, 4.46, 571.1, 102761),
    ("SQa at 10.2 uA and SQb at 15.3 uA, both on their own IB sources, ja four times the first, t4 mirror x3",
     0.396, 0.547, 1.37, 699.1, 135342),
    ("attempt 3 with the m2 loads (xp2, xp4) at half width, which removes the control step's overshoot",
     0.371, 0.501, 1.29, 732.5, 113342),
]

# name, figure printed by the deck, injection knob, injected size, unit of sigma
SOURCES = [
    ("SQa offset", "off_sqa_na", "qa", 10.0, "nA"),
    ("SQb offset", "off_sqb_na", "qb", 10.0, "nA"),
    ("SQ2 offset", "off_sq2_na", "q2", 10.0, "nA"),
    ("SQo offset", "off_sqo_na", "qo", 10.0, "nA"),
    ("ja copy of ICTL", "ratio_ja", "ja", 1.0, "%"),
    ("j2 copy of ICTL", "ratio_j2", "j2", 1.0, "%"),
    ("j1 copy of ICTL", "ratio_j1", "j1", 1.0, "%"),
    ("u mirror into SQb", "ratio_xu", "xu", 1.0, "%"),
    ("t4 mirror into jo", "ratio_xt", "xt", 1.0, "%"),
    ("x2.5 mirror", "ratio_x2p5", "x25", 1.0, "%"),
]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed_figures(path):
    """The 'name = value' lines of a run log, the last value of each name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        low, high = xs[index - 1], xs[index]
        if low <= x <= high and high > low:
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - low) / (high - low)
    raise MeasureError(f"x = {x:.3f} lies outside the sweep")


def sweep(path):
    data = read_raw(path)
    xs = [current / CONTROL_UNIT for current in column(data, "ictl", path)]
    outputs = column(data, "iout", path)
    pairs = sorted(zip(xs, outputs))
    xs, outputs = [pair[0] for pair in pairs], [pair[1] for pair in pairs]
    return [interpolate(xs, outputs, x) for x in GRID]


def trimmed_residual(output, nominal):
    """dB against the nominal design after a constant output current that matches them at x = 4.4."""
    shift = output[0] - nominal[0]
    residual = []
    for value, reference in zip(output, nominal):
        if value - shift <= 0 or reference <= 0:
            raise MeasureError("output current is not positive after the trim")
        residual.append(20 * math.log10((value - shift) / reference))
    return residual


def sigma(values):
    if len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)), mean


def sample_folders(folder):
    try:
        names = sorted(os.listdir(folder))
    except OSError as error:
        raise MeasureError(f"{folder}: {error.strerror}") from None
    picked = [os.path.join(folder, name) for name in names if re.search(r"_sample_\d+$", name)]
    if len(picked) < 2:
        raise MeasureError(f"{folder}: fewer than two sample folders")
    return picked


def analyse(folder):
    folders = sample_folders(folder)
    figures = [printed_figures(os.path.join(path, "run.log")) for path in folders]
    nominal_folders = [path for path in folders if os.path.exists(os.path.join(path, "matching_nominal.raw"))]
    if not nominal_folders:
        raise MeasureError(f"{folder}: no sample holds the nominal sweeps")
    base = nominal_folders[0]
    nominal = sweep(os.path.join(base, "matching_nominal.raw"))

    rows = []
    for name, figure, knob, injected, unit in SOURCES:
        values = []
        for path, printed in zip(folders, figures):
            if figure not in printed:
                raise MeasureError(f"{path}: no figure {figure}")
            values.append(printed[figure])
        spread, mean = sigma(values)
        if unit == "%":
            spread = 100 * spread / mean
        response = trimmed_residual(sweep(os.path.join(base, f"matching_{knob}.raw")), nominal)
        per_sigma = [value * spread / injected for value in response]
        rows.append({"name": name, "sigma": spread, "unit": unit, "per_sigma": per_sigma,
                     "db_per_sigma": max(abs(value) for value in per_sigma)})

    total = [math.sqrt(sum(row["per_sigma"][point] ** 2 for row in rows)) for point in range(len(GRID))]
    peak_point = max(range(len(GRID)), key=lambda point: total[point])
    for row in rows:
        row["share"] = row["per_sigma"][peak_point] ** 2 / total[peak_point] ** 2 if total[peak_point] else 0.0

    residuals = [trimmed_residual(sweep(os.path.join(path, "matching_sample.raw")), nominal) for path in folders]
    measured = [sigma([residual[point] for residual in residuals])[0] for point in range(len(GRID))]
    measured_point = max(range(len(GRID)), key=lambda point: measured[point])
    worst = max((max(abs(value) for value in residual), index) for index, residual in enumerate(residuals))
    return {
        "samples": len(folders),
        "rows": rows,
        "sum_peak_db": total[peak_point],
        "sum_peak_x": GRID[peak_point],
        "measured_peak_db": measured[measured_point],
        "measured_peak_x": GRID[measured_point],
        "worst_db": worst[0],
        "worst_sample": os.path.basename(folders[worst[1]]),
    }


def report(result):
    lines = [
        "<!-- generated by python3 -m gainlaw.matching from the matching bench; edits here are overwritten -->",
        "# Matching",
        "",
        "The matching bench (`make matching`) runs 30 mismatch samples of the whole macro at tt. In each",
        "sample it reads every squarer's offset at zero input and every copy and mirror ratio at x = 6.2 from",
        "device currents, and sweeps x from 4.4 to 9. Its first sample also sweeps the design without mismatch",
        "with a known injection at each source (10 nA at a cell output or 1% on a ratio). The one-point trim",
        "at x = 4.4 is applied as the constant output current that returns each sweep to the nominal design",
        "there, so the figures hold the trim's effect without its half-LSB residue. SQo's offset at zero input is",
        "cancelled at its output before each sample's sweep, because a large negative one clips the output near",
        "x = 4.4, where the trim DAC would have restored it.",
        "",
        "| source | sigma | dB per sigma after the trim | share of variance at the peak |",
        "|---|---|---|---|",
    ]
    for row in result["rows"]:
        size = f"{row['sigma']:.1f} nA" if row["unit"] == "nA" else f"{row['sigma']:.2f}%"
        lines.append(f"| {row['name']} | {size} | {row['db_per_sigma']:.3f} | {100 * row['share']:.1f}% |")
    lines += [
        "",
        f"The sources above add to a residual sigma of {result['sum_peak_db']:.3f} dB at its peak, x = "
        f"{result['sum_peak_x']:.2f}. Measured directly over the {result['samples']} trimmed sweeps, the sigma "
        f"peaks at {result['measured_peak_db']:.3f} dB at x = {result['measured_peak_x']:.2f}, and the worst sample "
        f"({result['worst_sample']}) lies {result['worst_db']:.2f} dB from the nominal design.",
        "",
        "## Resizing attempts",
        "",
        "Each attempt was judged by a full run of this bench, the supply bench at tt and the core's gate area",
        "(W times L summed over the core with every squarer expanded). The first two attempts ran before SQo's",
        "offset was cancelled ahead of the sweep, so their measured sigma and worst sample include samples",
        "clipped near x = 4.4. The supply of the last attempt was read with the bias and wake-up blocks as",
        "revised since the third attempt, so the two supply figures do not compare.",
        "",
        "| attempt | change | sum of sources | measured sigma | worst of 30 | supply at x = 9 | core gate area |",
        "|---|---|---|---|---|---|---|",
    ]
    for number, (change, summed, measured, worst, supply, area) in enumerate(ATTEMPTS, start=1):
        lines.append(f"| {number} | {change} | {summed:.3f} dB | {measured:.3f} dB | {worst:.2f} dB | "
                     f"{supply:.0f} uA | {area:,} um² |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m gainlaw.matching FOLDER [OUTPUT]", file=sys.stderr)
        return 2
    try:
        text = report(analyse(argv[1]))
    except (RawFileError, MeasureError) as error:
        print(f"matching: {error}", file=sys.stderr)
        return 1
    if len(argv) == 3:
        with open(argv[2], "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
