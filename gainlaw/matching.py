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
    ("bias master at L = 20 um: reference diode and twelve pb master branches in stacks of three, pb diode "
     "of twelve units of the cells' own IB source, on a gate of its own (nm); trim DAC step 12 nA; output "
     "gain 1% lower and IB 0.3% higher to recentre the typical error",
     0.447, 0.367, 0.84, 774.5, 113342),
]

# name, figure printed by the deck, injection knob, injected size, unit of sigma, and the sign of the
# knob's effect. a ratio's sigma is relative to its mean ("%"); ib errors are printed in percent
# already ("pct"). a cell's own ib is a gain of its square, 1/ib, the opposite of its output mirror's
SOURCES = [
    ("SQa offset", "off_sqa_na", "qa", 10.0, "nA"),
    ("SQb offset", "off_sqb_na", "qb", 10.0, "nA"),
    ("SQ2 offset", "off_sq2_na", "q2", 10.0, "nA"),
    ("SQo offset", "off_sqo_na", "qo", 10.0, "nA"),
    ("SQa error growing with its input", "top_sqa_na", "la", 10.0, "nA"),
    ("SQb error growing with its input", "top_sqb_na", "lb", 10.0, "nA"),
    ("SQ2 error growing with its input", "top_sq2_na", "l2", 10.0, "nA"),
    ("SQo error growing with its input", "top_sqo_na", "lo", 10.0, "nA"),
    ("common IB from the bias master", "ib_common_pct", "pb", 1.0, "pct"),
    ("SQa's own IB", "ib_own_sqa_pct", "xu", 1.0, "pct", -1),
    ("SQb's own IB", "ib_own_sqb_pct", "xt", 1.0, "pct", -1),
    ("SQ2's own IB", "ib_own_sq2_pct", "x25", 1.0, "pct", -1),
    ("SQo's own IB", "ib_own_sqo_pct", "xg", 1.0, "pct", -1),
    ("ja copy of ICTL", "ratio_ja", "ja", 1.0, "%"),
    ("j2 copy of ICTL", "ratio_j2", "j2", 1.0, "%"),
    ("j1 copy of ICTL", "ratio_j1", "j1", 1.0, "%"),
    ("u mirror into SQb", "ratio_xu", "xu", 1.0, "%"),
    ("t4 mirror into jo", "ratio_xt", "xt", 1.0, "%"),
    ("x2.5 mirror", "ratio_x2p5", "x25", 1.0, "%"),
    ("output gain", "ratio_gain", "xg", 1.0, "%"),
]

# the x of each source's second column, and the points of the table against the measured sigma
SECOND_X = 6.15
TABLE_X = [4.4, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 8.5, 8.8, 9.0]
TOP_X = 8.8
# sum and measured sigma count as agreeing within this share of the measured one
AGREEMENT = 0.10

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


def grid_point(x):
    return min(range(len(GRID)), key=lambda point: abs(GRID[point] - x))


def deviation(value, mean, unit):
    """A sample's departure from the mean, in the unit of the source's injection."""
    return 100 * (value / mean - 1) if unit == "%" else value - mean


def analyse(folder):
    folders = sample_folders(folder)
    figures = [printed_figures(os.path.join(path, "run.log")) for path in folders]
    nominal_folders = [path for path in folders if os.path.exists(os.path.join(path, "matching_nominal.raw"))]
    if not nominal_folders:
        raise MeasureError(f"{folder}: no sample holds the nominal sweeps")
    base = nominal_folders[0]
    nominal = sweep(os.path.join(base, "matching_nominal.raw"))

    rows = []
    predicted = [[0.0] * len(GRID) for _ in folders]
    for name, figure, knob, injected, unit, *sign in SOURCES:
        sign = sign[0] if sign else 1
        values = []
        for path, printed in zip(folders, figures):
            if figure not in printed:
                raise MeasureError(f"{path}: no figure {figure}")
            values.append(printed[figure])
        spread, mean = sigma(values)
        if unit == "%":
            spread = 100 * spread / mean
        response = [sign * value for value in
                    trimmed_residual(sweep(os.path.join(base, f"matching_{knob}.raw")), nominal)]
        per_sigma = [value * spread / injected for value in response]
        for sample, value in enumerate(values):
            scale = deviation(value, mean, unit) / injected
            for point in range(len(GRID)):
                predicted[sample][point] += scale * response[point]
        rows.append({"name": name, "sigma": spread, "unit": unit, "per_sigma": per_sigma,
                     "db_per_sigma": max(abs(value) for value in per_sigma)})

    total = [math.sqrt(sum(row["per_sigma"][point] ** 2 for row in rows)) for point in range(len(GRID))]
    peak_point = max(range(len(GRID)), key=lambda point: total[point])

    residuals = [trimmed_residual(sweep(os.path.join(path, "matching_sample.raw")), nominal) for path in folders]
    measured = [sigma([residual[point] for residual in residuals])[0] for point in range(len(GRID))]
    measured_point = max(range(len(GRID)), key=lambda point: measured[point])
    second_point = grid_point(SECOND_X)
    for row in rows:
        row["at_peak"] = row["per_sigma"][measured_point]
        row["at_second"] = row["per_sigma"][second_point]
        row["share"] = row["at_peak"] ** 2 / total[measured_point] ** 2 if total[measured_point] else 0.0
    unexplained = [sigma([residual[point] - guess[point] for residual, guess in zip(residuals, predicted)])[0]
                   for point in range(len(GRID))]
    together = [sigma([guess[point] for guess in predicted])[0] for point in range(len(GRID))]
    table = [{"x": GRID[grid_point(x)], "sum": total[grid_point(x)], "together": together[grid_point(x)],
              "measured": measured[grid_point(x)], "unexplained": unexplained[grid_point(x)]} for x in TABLE_X]
    worst = max((max(abs(value) for value in residual), index) for index, residual in enumerate(residuals))

    reference = sweep(os.path.join(base, "matching_iref.raw"))
    iref = {x: 20 * math.log10(reference[grid_point(x)] / nominal[grid_point(x)]) for x in (TRIM_X, SECOND_X, TOP_X)}
    iref_trimmed = trimmed_residual(reference, nominal)[grid_point(TOP_X)]
    return {
        "samples": len(folders),
        "rows": rows,
        "sum_peak_db": total[peak_point],
        "sum_peak_x": GRID[peak_point],
        "sum_at_measured_db": total[measured_point],
        "measured_peak_db": measured[measured_point],
        "measured_peak_x": GRID[measured_point],
        "unexplained_peak_db": unexplained[measured_point],
        "table": table,
        "worst_db": worst[0],
        "worst_sample": os.path.basename(folders[worst[1]]),
        "iref_db": iref,
        "iref_trimmed_db": iref_trimmed,
    }


def size_text(row):
    return f"{row['sigma']:.1f} nA" if row["unit"] == "nA" else f"{row['sigma']:.2f}%"


def report(result):
    peak_x = result["measured_peak_x"]
    lines = [
        "<!-- generated by python3 -m gainlaw.matching from the matching bench; edits here are overwritten -->",
        "# Matching",
        "",
        "The matching bench (`make matching`) runs 30 mismatch samples of the whole macro at tt on the",
        "schematic. In each sample it reads from device currents every squarer's offset at zero input, each",
        f"cell's error at its input of x = {TOP_X:g} less that offset (against J^2 / (8 IB) with the sample's own",
        "IB), each cell's IB from its loop sources (their mean is the common error that the bias master gives",
        "every IB, and each cell's departure from it its own), and every copy and mirror ratio with the output",
        f"gain at x = {TOP_X:g}, where a threshold error weighs less in a mirror than at mid-span. It then",
        "sweeps x from 4.4 to 9. Its first sample also sweeps the design without mismatch with a known",
        "injection at each source: 10 nA at a cell output (for an error growing with the input, 10 nA at the",
        f"input of x = {TOP_X:g} and in proportion to the input elsewhere), 1% on a ratio, 1% more current in",
        "the pb diode, and 1% more IREF. A cell's own IB acts as the opposite of 1% on the mirror that takes its",
        "output (SQo's, the output gain). The one-point trim at x = 4.4 is applied as the constant output current",
        "that returns each sweep to the nominal design there, so the figures hold the trim's effect without its",
        "half-LSB residue. SQo's offset at zero input is cancelled at its output before each sample's sweep,",
        "because a large negative one clips the output near x = 4.4, where the trim DAC would have restored it.",
        "",
        f"| source | sigma | dB per sigma at x = {peak_x:.2f} | at x = {SECOND_X:g} | share of variance at x = {peak_x:.2f} |",
        "|---|---|---|---|---|",
    ]
    for row in result["rows"]:
        lines.append(f"| {row['name']} | {size_text(row)} | {row['at_peak']:+.3f} | {row['at_second']:+.3f} | "
                     f"{100 * row['share']:.1f}% |")
    lines += [
        "",
        f"Measured directly over the {result['samples']} trimmed sweeps, the sigma peaks at "
        f"{result['measured_peak_db']:.3f} dB at x = {peak_x:.2f}, where the sources above add to "
        f"{result['sum_at_measured_db']:.3f} dB. The sources' own sum peaks at {result['sum_peak_db']:.3f} dB at "
        f"x = {result['sum_peak_x']:.2f}. The worst sample ({result['worst_sample']}) lies {result['worst_db']:.2f} dB "
        "from the nominal design.",
        "",
        "The sum of sources adds each source's sigma in power, as if the sources were independent. Over",
        "30 samples their draws are not quite so, so each sample's sweep is also predicted from its own",
        "readings (every source's departure from the mean times its injection's response). The sigma of",
        "those predictions is the sources taken together, and the sigma of what they leave of each measured",
        "sweep is the unexplained part.",
        "",
        "| x | sum of sources | sources together | measured sigma | together against measured | unexplained |",
        "|---|---|---|---|---|---|",
    ]
    apart = []
    for point in result["table"]:
        if abs(point["x"] - TRIM_X) < 1e-9:
            lines.append(f"| {point['x']:.2f} | trim point | trim point | trim point | | |")
            continue
        ratio = point["together"] / point["measured"] if point["measured"] else float("inf")
        if abs(ratio - 1) > AGREEMENT:
            apart.append(f"{point['x']:.2f}")
        lines.append(f"| {point['x']:.2f} | {point['sum']:.3f} dB | {point['together']:.3f} dB | "
                     f"{point['measured']:.3f} dB | {100 * ratio:.0f}% | {point['unexplained']:.3f} dB |")
    lines.append("")
    if apart:
        lines.append(f"The sources together and the measured sigma differ by more than {100 * AGREEMENT:.0f}% at x = "
                     f"{', '.join(apart)}. The unexplained column holds what no reading of the bench covers there.")
    else:
        lines.append(f"The sources together are within {100 * AGREEMENT:.0f}% of the measured sigma at every x of "
                     "the table.")
    iref = result["iref_db"]
    lines += [
        "",
        f"The reference sets the gain too: 1% more IREF moves Iout by {iref[TRIM_X]:+.2f} dB at x = {TRIM_X:g}, "
        f"{iref[SECOND_X]:+.2f} dB at x = {SECOND_X:g} and {iref[TOP_X]:+.2f} dB at x = {TOP_X:g}, and "
        f"{result['iref_trimmed_db']:+.2f} dB at x = {TOP_X:g} after a trim at x = {TRIM_X:g}.",
        "",
        "## Resizing attempts",
        "",
        "Each attempt was judged by a full run of this bench, the supply bench at tt and the core's gate area",
        "(W times L summed over the core with every squarer expanded). The first two attempts ran before SQo's",
        "offset was cancelled ahead of the sweep, so their measured sigma and worst sample include samples",
        "clipped near x = 4.4. The supply of the fourth attempt was read with the bias and wake-up blocks as",
        "revised since the third attempt, so the two supply figures do not compare. Up to the fourth attempt",
        "the sum of sources left out the common bias error, the errors growing with each cell's input and the",
        "output gain, and the bench read the ratios at x = 6.2. The samples are drawn in the order of the",
        "netlist's devices, so a block with more devices redraws every later sample, and attempts compare by",
        "their sigma alone.",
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
