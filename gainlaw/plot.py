"""Datasheet plots from the benches' raw files (needs numpy and matplotlib)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gainlaw import measure, post  # noqa: E402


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


def main(argv):
    if len(argv) != 4 or argv[1] != "transfer":
        print("usage: python -m gainlaw.plot transfer RAW PNG", file=sys.stderr)
        return 2
    transfer(argv[2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
