"""What the model runs beyond CI: fine x sweeps over temperature, a TGC ramp, band noise and mismatch.

Reads the parameters.json files of `signoff sim ... model --at temp=...` under RUNS and writes
DOC/model.md with its plots. Every figure there comes from the model with parameters from those runs.
"""

import glob
import math
import os
import sys

import numpy as np

from gainlaw import model

FINE_X = np.linspace(4.4, 9.0, 461)
RAMP_SECONDS = 5e-3
RAMP_POINTS = 5001
TRIM_X = 4.4
# the transistors' control bandwidth at x = 6, bandwidth row of the sign-off run at tt
CONTROL_BANDWIDTH = 173e3

# random mirror and copy ratios, sigma, from the matching record (make matching, tt, 30 samples)
RATIO_SIGMA = {"ratio_a": 0.0016, "ratio_2": 0.0025, "ratio_1": 0.0027, "interstage": 0.0017,
               "summer_b": 0.0019, "summer_2": 0.0035}

# translinear loops: four nfet_g5v0d10v5 of W = 6.7 n um and L = 20 um, n bias units each, at the
# plan's overdrive; SQo's replica loop adds its own four devices
LOOP_AREA = {cell: 6.7 * units * 20 for cell, units in model.BIAS_UNITS.items()}
LOOP_OVERDRIVE = 0.35
LOOP_COUNT = {"a": 1, "b": 1, "2": 1, "o": 2}


# SQa, SQb and SQ2 offsets in dB per sigma after the trim, and the measured residual sigma at its peak,
# from the matching record (make matching, tt, 30 samples, attempt 5)
MATCHING_BENCH_DB = {"SQa": 0.262, "SQb": 0.249, "SQ2": 0.114}
MATCHING_BENCH_SIGMA = 0.367

# each source's sigma as the matching bench reads it (make matching, tt, 30 samples), the x of the
# bench's peak, and there its sum of sources and its sources taken sample by sample. the model's own
# sensitivities carry them to Iout
TOP_X = 8.8
BENCH_OFFSET_NA = {"a": 45.9, "b": 68.0, "2": 37.1, "o": 95.0}
BENCH_GROWING_NA = {"a": 34.0, "b": 32.6, "2": 20.2, "o": 32.7}
BENCH_OWN_BIAS = {"a": 0.0010, "b": 0.0009, "2": 0.0012, "o": 0.0008}
BENCH_RATIO_SIGMA = dict(RATIO_SIGMA, gain=0.0094)
BENCH_COMMON_BIAS = 0.0014
BENCH_MEASURED_X = 6.05
BENCH_SUM_SIGMA = 0.446
BENCH_TOGETHER_SIGMA = 0.371

BENCH_SOURCES = {f"SQ{cell} offset, {size:.1f} nA": {"offset_" + cell: size * 1e-9}
                 for cell, size in BENCH_OFFSET_NA.items()}
BENCH_SOURCES.update({f"SQ{cell} error growing with its input, {size:.1f} nA": {"grow_" + cell: size * 1e-9}
                      for cell, size in BENCH_GROWING_NA.items()})
BENCH_SOURCES[f"common IB, {BENCH_COMMON_BIAS * 100:.2f}%"] = {"bias_common": BENCH_COMMON_BIAS}
BENCH_SOURCES.update({f"SQ{cell}'s own IB, {size * 100:.2f}%": {"bias_" + cell: size}
                      for cell, size in BENCH_OWN_BIAS.items()})
BENCH_SOURCES.update({f"{name}, {size * 100:.2f}%": {name: size} for name, size in BENCH_RATIO_SIGMA.items()})


def row_value(rows, prefix):
    return next(value for label, value in rows if label.startswith(prefix + " "))


def loop_sigma(cell):
    return model.loop_offset_sigma([("n", LOOP_AREA[cell])] * 4 * LOOP_COUNT[cell])


def perturbed_output(x, p, errors, trim_current=0.0):
    """Iout with errors applied, and a trim current added.

    Relative errors: the ratios, the output gain ("gain"), every IB together ("bias_common") and a
    cell's own IB ("bias_a" and so on).
    Loop threshold errors in V ("delta_*"), offsets at a cell's output in A ("offset_*"), and errors
    that grow in proportion to a cell's input, in A at its input of x = 8.8 ("grow_*").
    """
    laws, constants = p.laws, p.constants
    ictl = x * model.CONTROL_UNIT
    ja = laws["ratio_a"](x) * ictl * (1 + errors.get("ratio_a", 0))
    j2 = laws["ratio_2"](x) * ictl * (1 + errors.get("ratio_2", 0))
    j1 = laws["ratio_1"](x) * ictl * (1 + errors.get("ratio_1", 0))
    top = nominal_inputs(TOP_X, p)

    def cell(current, name):
        # j^2 / (8 ib (1 + e)) is the square of j / sqrt(1 + e)
        scale = 1 / math.sqrt((1 + errors.get("bias_common", 0)) * (1 + errors.get("bias_" + name, 0)))
        return (model.squarer_with_offset(current * scale, name, errors.get("delta_" + name, 0), LOOP_OVERDRIVE)
                + errors.get("offset_" + name, 0) + errors.get("grow_" + name, 0) * current / top[name])

    u = cell(ja, "a")
    jb = model.INTERSTAGE_GAIN * u * (1 + errors.get("interstage", 0))
    ob = laws["law_b"](ja) * cell(jb, "b")
    o2 = laws["law_2"](j2) * cell(j2, "2")
    jo = (constants["summer_b"] * (1 + errors.get("summer_b", 0)) * ob
          - constants["summer_2"] * (1 + errors.get("summer_2", 0)) * o2 + j1 + laws["kd"](x))

    oo = laws["law_o"](jo) * cell(jo, "o")
    return laws["gain"](x) * (1 + errors.get("gain", 0)) * (oo + laws["trim_mid"](x) + trim_current)


def nominal_inputs(x, p):
    """Each cell's input current without mismatch at x."""
    laws, constants = p.laws, p.constants
    ictl = x * model.CONTROL_UNIT
    ja = laws["ratio_a"](x) * ictl
    j2 = laws["ratio_2"](x) * ictl
    jb = model.INTERSTAGE_GAIN * model.square(ja, "a")
    ob = laws["law_b"](ja) * model.square(jb, "b")
    o2 = laws["law_2"](j2) * model.square(j2, "2")
    jo = constants["summer_b"] * ob - constants["summer_2"] * o2 + laws["ratio_1"](x) * ictl + laws["kd"](x)
    return {"a": ja, "b": jb, "2": j2, "o": jo}


def trimmed_change(p, errors, nominal):
    """dB against the nominal output over FINE_X after a one-point trim at x = 4.4."""
    shifted = perturbed_output(TRIM_X, p, errors)
    trim_current = (perturbed_output(TRIM_X, p, {}) - shifted) / p.laws["gain"](TRIM_X)
    return 20 * np.log10(perturbed_output(FINE_X, p, errors, trim_current) / nominal)


def bench_mismatch(p):
    """The matching bench's source sigmas through the model: dB per sigma at the bench's peak, and the sum."""
    nominal = perturbed_output(FINE_X, p, {})
    point = int(np.argmin(np.abs(FINE_X - BENCH_MEASURED_X)))
    rows = []
    total = np.zeros_like(FINE_X)
    for label, errors in BENCH_SOURCES.items():
        change = trimmed_change(p, errors, nominal)
        rows.append((label, float(change[point])))
        total += change ** 2
    return rows, float(np.sqrt(total[point])), float(np.max(np.sqrt(total))), float(FINE_X[np.argmax(total)])


def mismatch(p):
    """dB per sigma of each source after a one-point trim at x = 4.4, and the trim residue."""
    nominal = perturbed_output(FINE_X, p, {})
    sources = {f"SQ{cell} loop, {loop_sigma(cell) * 1e3:.2f} mV": {f"delta_{cell}": loop_sigma(cell)}
               for cell in ("a", "b", "2", "o")}
    sources.update({f"{name}, {sigma * 100:.2f}%": {name: sigma} for name, sigma in RATIO_SIGMA.items()})
    rows = []
    total = np.zeros_like(FINE_X)
    for label, errors in sources.items():
        change = trimmed_change(p, errors, nominal)
        rows.append((label, float(np.max(np.abs(change)))))
        total += change ** 2

    # residue of a trim that lands within half an LSB, uniform, so sigma = LSB / sqrt(12)
    residue = abs(p.constants["trim_step"]) / math.sqrt(12)
    change = 20 * np.log10(perturbed_output(FINE_X, p, {}, residue) / nominal)
    rows.append((f"trim residue, {residue * 1e9:.2f} nA", float(np.max(np.abs(change)))))
    total += change ** 2
    sigma = np.sqrt(total)
    peak = int(np.argmax(sigma))
    return rows, float(sigma[peak]), float(FINE_X[peak])


def tgc_ramp(p):
    """Output along a 5 ms ramp of Ictl from 44 to 90 uA, against the ideal exponential."""
    time = np.linspace(0, RAMP_SECONDS, RAMP_POINTS)
    x = 4.4 + (9.0 - 4.4) * time / RAMP_SECONDS
    current = model.output(x, p)
    return time, x, current, model.error_db(x, current)


def find_runs(folder):
    runs = []
    for path in sorted(glob.glob(os.path.join(folder, "**", "parameters.json"), recursive=True)):
        p = model.Parameters.load(path)
        parts = p.label.split()
        runs.append((float(parts[1]), p))
    if not runs:
        raise model.ModelError(f"no parameters.json under {folder}")
    return sorted(runs, key=lambda run: run[0])


def plots(runs, typical, ramp, doc):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for temp, p in runs:
        axis.plot(FINE_X, model.error_db(FINE_X, model.output(FINE_X, p)), label=f"{temp:g} C")
    axis.set_xlabel("x = Ictl / 10 uA")
    axis.set_ylabel("error against 100 uA e^(x-9), dB")
    axis.set_title("model, tt, 3.3 V, trim at mid-code")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "model_temperature.png"))
    plt.close(figure)

    time, x, current, error = ramp
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time * 1e3, error)
    axis.set_xlabel("time, ms (Ictl 44 to 90 uA)")
    axis.set_ylabel("error, dB")
    axis.set_title("model, 5 ms TGC ramp, tt, 27 C")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "model_tgc_ramp.png"))
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for x_point, spectrum in sorted(typical.noise.items()):
        axis.loglog(spectrum["frequency"], np.asarray(spectrum["density"]) * 1e12, label=f"x = {x_point:g}")
    axis.axvspan(*model.NOISE_BAND, alpha=0.15)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("output noise, pA/rtHz")
    axis.set_title(".noise of the macro, tt, 27 C")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(doc, "model_noise.png"))
    plt.close(figure)


def report(runs, folder):
    typical = min(runs, key=lambda run: abs(run[0] - 27))[1]
    lines = [
        "<!-- generated by python3 -m gainlaw.model sweeps from `make model`; edits here are overwritten -->",
        "# Model",
        "",
        "The model in gainlaw/model.py composes the macro's law from its blocks: the scaler's copies of",
        "Ictl, the cascade of SQa, the x4 mirror and SQb, SQ2, the summer's gains, SQo, the trim DAC and",
        "the output gain, each measured in a block run of the same corner and temperature with the chain",
        "opened at SQo's input. The runs below are `make model`, that is `signoff sim benches/model.toml",
        f"model_sweep --corner tt --at temp=...` with the core extracted, read from {folder}. Every figure on this page comes",
        "from the model with those parameters, except the agreement column, which compares it with the",
        "transistor sweep of the same run.",
        "",
        "## Temperature",
        "",
        "| temperature | peak error, x 4.4 to 9 | at x | model against transistors | VDD current in power-down | OUT in power-down |",
        "|---|---|---|---|---|---|",
    ]
    for temp, p in runs:
        error = model.error_db(FINE_X, model.output(FINE_X, p))
        peak = int(np.argmax(np.abs(error)))
        agree = p.constants.get("agree_db")
        agree_text = f"{agree:.3f} dB" if agree is not None else "not recorded"
        lines.append(f"| {temp:g} C | {error[peak]:+.2f} dB | {FINE_X[peak]:.2f} | {agree_text} | "
                     f"{p.constants['idd_pd'] * 1e9:.2f} nA | {p.constants['iout_pd'] * 1e12:.1f} pA |")

    time, x, current, error = ramp = tgc_ramp(typical)
    delay = 1 / (2 * math.pi * CONTROL_BANDWIDTH)
    ramp_rate = (9.0 - 4.4) / RAMP_SECONDS
    lines += [
        "",
        "## TGC ramp",
        "",
        "Ictl ramps from 44 to 90 uA in 5 ms at 27 C, so the output should rise 40 dB along an exact",
        "exponential. The model is quasi-static. The control bandwidth of the transistors, "
        f"{CONTROL_BANDWIDTH / 1e3:.0f} kHz at x = 6",
        f"(bandwidth row, sign-off run at tt), delays the output by about {delay * 1e6:.2f} us, which is "
        f"{delay * ramp_rate:.5f} of x, or {8.686 * delay * ramp_rate:.4f} dB, on this ramp.",
        "",
        f"The output's error over the ramp runs from {error.min():+.2f} to {error.max():+.2f} dB, and its",
        f"slope from {np.min(np.diff(20 * np.log10(current)) / np.diff(x)):.2f} to "
        f"{np.max(np.diff(20 * np.log10(current)) / np.diff(x)):.2f} dB per unit of x against 8.69 for",
        "the exact law.",
        "",
        "![TGC ramp](model_tgc_ramp.png)",
        "",
        "## Noise",
        "",
        "The output current noise comes from .noise of the whole macro at 27 C (Sparse solver). The",
        "figures include the flicker noise of the kit's models. The model rejects a negative density,",
        "which the kit's fully-on NMOS switches can read; every point here is positive.",
        "",
        "| x | Iout | noise, 30 to 80 kHz | signal to noise |",
        "|---|---|---|---|",
    ]
    for x_point, spectrum in sorted(typical.noise.items()):
        rms = model.band_noise(spectrum["frequency"], spectrum["density"])
        current_x = float(model.output(x_point, typical))
        lines.append(f"| {x_point:g} | {current_x * 1e6:.2f} uA | {rms * 1e9:.3f} nA rms | "
                     f"{20 * math.log10(current_x / rms):.1f} dB |")

    rows, sigma, where = mismatch(typical)
    lines += [
        "",
        "![noise density](model_noise.png)",
        "",
        "## Mismatch",
        "",
        "Each squarer loop's threshold error moves its output by 2 IB delta / Vov and its square by",
        "-delta / Vov, after the translinear analysis in Wide Range High Precision CMOS Exponential",
        "Circuit Based on Linear Least Squares Approach, Sec. 5. The loop sigma comes from the kit's",
        "8.2 mV um for four 20 um long devices (eight for SQo with its replica) at 0.35 V of overdrive.",
        "The random ratio sigmas are the matching record's. Each source is trimmed out at x = 4.4 as the",
        "one-point trim does, and the trim's residue is half an LSB, uniform.",
        "",
        "| source, sigma | peak dB per sigma after the trim |",
        "|---|---|",
    ]
    lines += [f"| {label} | {value:.3f} |" for label, value in rows]
    lines += [
        "",
        f"Together they give a residual sigma of {sigma:.3f} dB at its peak, x = {where:.2f}, at 27 C.",
        "",
        "The matching bench, from each cell's whole offset at zero input, read "
        + ", ".join(f"{value:.3f}" for value in MATCHING_BENCH_DB.values()),
        f"dB per sigma for {', '.join(MATCHING_BENCH_DB)}; the loop's threshold term alone gives "
        + ", ".join(f"{row_value(rows, 'SQ' + cell) / MATCHING_BENCH_DB['SQ' + cell]:.0%}"
                    for cell in ('a', 'b', '2')) + " of that.",
        "The rest is the mismatch of each cell's IB sources and output copies, which this estimate leaves",
        f"out; the bench's own residual sigma peaks at {MATCHING_BENCH_SIGMA:.3f} dB, above this {sigma:.3f} dB.",
        "",
    ]
    bench_rows, at_bench, bench_peak, bench_x = bench_mismatch(typical)
    lines += [
        "The same model carries the matching bench's own source sigmas (each cell's whole offset, the",
        "errors that grow with a cell's input, the common error of every IB from the bias master, the",
        "ratios and the output gain) to Iout through its own sensitivities:",
        "",
        f"| source, sigma from the matching bench | dB per sigma at x = {BENCH_MEASURED_X:g} after the trim |",
        "|---|---|",
    ]
    lines += [f"| {label} | {value:+.3f} |" for label, value in bench_rows]
    lines += [
        "",
        f"They add in power to {at_bench:.3f} dB at x = {BENCH_MEASURED_X:g} (peak {bench_peak:.3f} dB at x = "
        f"{bench_x:.2f}), against {BENCH_SUM_SIGMA:.3f} dB for the bench's own sum of the same sources there. The",
        f"bench measures {MATCHING_BENCH_SIGMA:.3f} dB over its 30 samples, whose draws of the sources are not quite",
        f"independent: taken sample by sample, the sources give {BENCH_TOGETHER_SIGMA:.3f} dB (Matching record).",
        "",
        "![model over temperature](model_temperature.png)",
        "",
    ]
    return "\n".join(lines), typical, ramp


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gainlaw.model sweeps RUNS DOC", file=sys.stderr)
        return 2
    folder, doc = argv
    runs = find_runs(folder)
    text, typical, ramp = report(runs, folder)
    with open(os.path.join(doc, "model.md"), "w") as handle:
        handle.write(text)
    plots(runs, typical, ramp, doc)
    return 0
