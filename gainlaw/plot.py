"""Datasheet plots from the benches' raw files (needs numpy and matplotlib)."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gainlaw import measure, post  # noqa: E402
from gainlaw.rawfile import column, read_raw  # noqa: E402


def transfer(raw_path, png_path, title="transfer at tt, extracted core"):
    x_values, output = post.transfer_currents(raw_path)
    errors = measure.db_error(x_values, output)
    ideal = [measure.ideal_output(x) for x in x_values]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    top.semilogy(x_values, [value * 1e6 for value in output], label="Iout")
    top.semilogy(x_values, [value * 1e6 for value in ideal], "--", label="100 uA e^(x-9)")
    top.set_ylabel("Iout (uA)")
    top.grid(True, which="both", alpha=0.3)
    top.legend()
    top.set_title(title)
    bottom.plot(x_values, errors)
    for limit in (-1.0, 1.0):
        bottom.axhline(limit, color="red", linewidth=0.8)
    bottom.axvspan(measure.SPAN[0], measure.SPAN[1], alpha=0.08)
    bottom.set_xlabel("x = Ictl / 10 uA")
    bottom.set_ylabel("error (dB)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def runs(folder, bench, raw):
    """(run name, raw path) of every run of a bench under a sign-off run's folder, sorted by name."""
    found = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", raw)))
    if not found:
        raise FileNotFoundError(f"no {raw} under {folder}/spec/{bench}")
    return [(os.path.basename(os.path.dirname(path)), path) for path in found]


def corners(folder, png_path):
    """Transfer error against x at every corner and supply of a sign-off run."""
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, path in runs(folder, "transfer", "transfer.raw"):
        x_values, output = post.transfer_currents(path)
        axis.plot(x_values, measure.db_error(x_values, output), linewidth=0.9, label=name.replace("_vdd_", " "))
    for limit in (-1.5, 1.5):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xlim(measure.SPAN[0] - 0.2, measure.SPAN[1] + 0.05)
    axis.set_ylim(-3, 3)
    axis.set_xlabel("x = Ictl / 10 uA")
    axis.set_ylabel("error (dB)")
    axis.set_title("transfer error at every corner and supply, extracted core, trim at mid-code")
    axis.title.set_fontsize(9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def mismatch(folder, png_path, worst=5):
    """The 30 trimmed mismatch samples at 27 C, the worst few drawn out."""
    samples = []
    for name, path in runs(folder, "mismatch", "mismatch.raw"):
        x_values, output = post.transfer_currents(path)
        errors = measure.db_error(x_values, output)
        peak = max(abs(value) for value in measure.within(x_values, errors, measure.SPAN))
        samples.append((peak, name, x_values, errors))
    samples.sort(key=lambda sample: sample[0], reverse=True)
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for rank, (peak, name, x_values, errors) in enumerate(samples):
        if rank < worst:
            axis.plot(x_values, errors, linewidth=1.2, label=f"{name}, {peak:.2f} dB")
        else:
            axis.plot(x_values, errors, color="grey", linewidth=0.5, alpha=0.6)
    for limit in (-1.5, 1.5):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xlim(measure.SPAN[0] - 0.2, measure.SPAN[1] + 0.05)
    axis.set_ylim(-3, 3)
    axis.set_xlabel("x = Ictl / 10 uA")
    axis.set_ylabel("error (dB)")
    axis.set_title(f"{len(samples)} mismatch samples after the one-point trim, tt, 27 C, extracted core")
    axis.title.set_fontsize(9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


def wakeup(folder, png_path):
    """OUT through the power-down pulses of the wake-up bench at x = 6, every corner at 3.0 and 3.6 V."""
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, path in runs(folder, "wakeup", "wakeup.raw"):
        if "ictl" in name:
            continue
        data = read_raw(path)
        times = column(data, "time", path)
        output = column(data, "iout", path)
        axis.plot([time * 1e6 for time in times], [value * 1e6 for value in output], linewidth=0.8, label=name.replace("_vdd_", " "))
    axis.set_xlabel("time (us)")
    axis.set_ylabel("Iout (uA)")
    axis.set_title("releases after a long power-down and after 0.1, 0.5, 1 and 10 us ones, x = 6, extracted core")
    axis.title.set_fontsize(9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png_path, dpi=90)


PLOTS = {"corners": corners, "mismatch": mismatch, "wakeup": wakeup}


def main(argv):
    if len(argv) == 4 and argv[1] == "transfer":
        transfer(argv[2], argv[3])
        return 0
    if len(argv) == 4 and argv[1] in PLOTS:
        PLOTS[argv[1]](argv[2], argv[3])
        return 0
    print("usage: python -m gainlaw.plot transfer RAW PNG | corners|mismatch|wakeup RUN_FOLDER PNG", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
