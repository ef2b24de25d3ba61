"""Error and noise model of the macro.

Iout = G * (SQo(jo) + Itrim), jo = m3 * SQb(4 * SQa(ja)) - m25 * SQ2(j2) + j1 + kd, with ja, j2 and j1
the scaler's copies of Ictl. Each block's law comes from a block run at the corner in question
(`bench`), and the mismatch terms from the translinear analysis of the squarer loop.

    python3 -m gainlaw.model bench [--noise X,...]   the command bench "model", run by signoff
    python3 -m gainlaw.model sweeps RUNS DOC    fine sweeps, TGC ramp and noise from `make model`
"""

import json
import math
import os
import subprocess
import sys

import numpy as np

from gainlaw import measure
from gainlaw.rawfile import RawFileError, column, read_raw

CONTROL_UNIT = 10e-6
UNIT_BIAS = 2.55e-6
POLYNOMIAL_UNIT = 0.2e-6

# design values: scaler copies of Ictl, bias units of each cell, mirror gains
SCALER_RATIO = {"a": 0.31592, "2": 0.15381, "1": 0.09408}
BIAS_UNITS = {"a": 4, "b": 6, "2": 2, "o": 5}
INTERSTAGE_GAIN = 4.0
SUMMER_GAIN = {"b": 3.0, "2": 2.5}
OUTPUT_GAIN = 8.364
CONSTANT = 2 * 0.1118 * POLYNOMIAL_UNIT
TRIM_MID = 32
TRIM_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]

# polynomial for e^(x/2), the target of 2 Iy / (2 Iu): the least-squares one with its linear
# coefficient 2 % higher, which centres the law's error over the corners (j1's ratio above)
LINEAR_CENTRING = 1.02
POLYNOMIAL = (0.348 ** 4, -(0.602 ** 2), 2.306 * LINEAR_CENTRING, 0.1118)

# threshold mismatch of the kit's g5v0d10v5 devices, mV um, and the loops' device areas in um^2
PELGROM_MV_UM = {"n": 8.2, "p": 12.0}
SPAN = measure.SPAN
NOISE_BAND = (30e3, 80e3)


class ModelError(Exception):
    pass


def bias(cell):
    return BIAS_UNITS[cell] * UNIT_BIAS


def square(current, cell):
    """Ideal output of a squarer cell: J^2 / (8 IB)."""
    return current ** 2 / (8 * bias(cell))


def fourth(current):
    """Ideal output of SQa, the x4 mirror and SQb in cascade."""
    return square(INTERSTAGE_GAIN * square(current, "a"), "b")


# block laws, each a measured factor on the ideal law, as a function of the block's input

class Law:
    """A measured factor on an ideal law, interpolated over the input, held at the ends."""

    def __init__(self, inputs, factors):
        order = np.argsort(inputs)
        self.inputs = np.asarray(inputs, dtype=float)[order]
        self.factors = np.asarray(factors, dtype=float)[order]
        if len(self.inputs) < 2:
            raise ModelError("a law needs at least two points")

    def __call__(self, value):
        return np.interp(value, self.inputs, self.factors)

    def to_json(self):
        return {"inputs": self.inputs.tolist(), "factors": self.factors.tolist()}

    @classmethod
    def from_json(cls, data):
        return cls(data["inputs"], data["factors"])


class Parameters:
    """Block laws and constants of one corner, temperature and supply."""

    LAWS = ("ratio_a", "ratio_2", "ratio_1", "kd", "law_b", "law_2", "law_o", "trim_mid", "gain")
    CONSTANTS = ("summer_b", "summer_2", "trim_step", "idd_pd", "iout_pd")

    def __init__(self, laws, constants, noise=None, label=""):
        missing = [name for name in self.LAWS if name not in laws]
        missing += [name for name in self.CONSTANTS if name not in constants]
        if missing:
            raise ModelError(f"parameters {label} lack {', '.join(missing)}")
        self.laws = laws
        self.constants = constants
        self.noise = noise or {}
        self.label = label

    def save(self, path):
        data = {
            "label": self.label,
            "laws": {name: law.to_json() for name, law in self.laws.items()},
            "constants": self.constants,
            "noise": {str(x): spectrum for x, spectrum in self.noise.items()},
        }
        with open(path, "w") as handle:
            json.dump(data, handle)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise ModelError(f"{path}: {error.strerror}") from None
        except ValueError as error:
            raise ModelError(f"{path}: {error}") from None
        laws = {name: Law.from_json(law) for name, law in data.get("laws", {}).items()}
        noise = {float(x): spectrum for x, spectrum in data.get("noise", {}).items()}
        return cls(laws, data.get("constants", {}), noise, data.get("label", path))


# the transfer law

def chain(x, p, code=TRIM_MID):
    """Currents of the chain at x: ja, j2, j1, ob, o2, jo, oo and Iout."""
    x = np.asarray(x, dtype=float)
    laws, constants = p.laws, p.constants
    ictl = x * CONTROL_UNIT

    ja = laws["ratio_a"](x) * ictl
    j2 = laws["ratio_2"](x) * ictl
    j1 = laws["ratio_1"](x) * ictl

    ob = laws["law_b"](ja) * fourth(ja)
    o2 = laws["law_2"](j2) * square(j2, "2")
    jo = constants["summer_b"] * ob - constants["summer_2"] * o2 + j1 + laws["kd"](x)

    oo = laws["law_o"](jo) * square(jo, "o")
    trim = laws["trim_mid"](x) + (code - TRIM_MID) * constants["trim_step"]
    iout = laws["gain"](x) * (oo + trim)
    return {"ja": ja, "j2": j2, "j1": j1, "ob": ob, "o2": o2, "jo": jo, "oo": oo, "iout": iout}


def output(x, p, code=TRIM_MID):
    return chain(x, p, code)["iout"]


def coefficients(p, x=6.7):
    """The polynomial as the macro makes it at x, in units of 2 Iu, highest power first."""
    laws, constants = p.laws, p.constants
    ictl = x * CONTROL_UNIT
    ja = laws["ratio_a"](x) * ictl
    j2 = laws["ratio_2"](x) * ictl
    quartic = constants["summer_b"] * laws["law_b"](ja) * fourth(laws["ratio_a"](x) * CONTROL_UNIT)
    quadratic = constants["summer_2"] * laws["law_2"](j2) * square(laws["ratio_2"](x) * CONTROL_UNIT, "2")
    linear = laws["ratio_1"](x) * CONTROL_UNIT
    unit = 2 * POLYNOMIAL_UNIT
    return (float(quartic / unit), float(-quadratic / unit), float(linear / unit), float(laws["kd"](x) / unit))


def coefficient_error_pct(made):
    """Largest relative miss of the polynomial's coefficients, as made, against the design's ones."""
    return float(max(abs(value / target - 1) for value, target in zip(made, POLYNOMIAL)) * 100)


def error_db(x, current):
    return 20 * np.log10(np.asarray(current) / (measure.FULL_SCALE * np.exp(np.asarray(x) - measure.X_TOP)))


def agreement_db(x, model_current, transistor_current, span=SPAN):
    """Worst dB difference between model and transistors over a span of x."""
    x = np.asarray(x, dtype=float)
    inside = (x >= span[0] - 1e-9) & (x <= span[1] + 1e-9)
    if not inside.any() or x[inside].min() > span[0] + 0.05 or x[inside].max() < span[1] - 0.05:
        raise ModelError(f"the sweep does not cover x from {span[0]} to {span[1]}")
    model_current = np.asarray(model_current, dtype=float)[inside]
    transistor_current = np.asarray(transistor_current, dtype=float)[inside]
    if (model_current <= 0).any() or (transistor_current <= 0).any():
        raise ModelError("a current in the span is not positive")
    return float(np.max(np.abs(20 * np.log10(model_current / transistor_current))))


def with_design_ratios(p, scaler=True):
    """The same corner's laws with the summing mirrors, the output gain and (unless scaler is False) the
    scaler's copies of Ictl at their design values."""
    flat = lambda value: Law([0.0, 100.0], [value, value])
    laws = dict(p.laws)
    if scaler:
        for cell in ("a", "2", "1"):
            laws["ratio_" + cell] = flat(SCALER_RATIO[cell])
    laws["gain"] = flat(OUTPUT_GAIN)
    constants = dict(p.constants, summer_b=SUMMER_GAIN["b"], summer_2=SUMMER_GAIN["2"])
    return Parameters(laws, constants, p.noise, p.label + " with design ratios")


def ratio_error_db(p, span=SPAN, scaler=True):
    """Mirror-ratio error: how far the measured ratios move Iout from the same chain with design ratios.

    The worst dB over x from 4.4 to 9. The squarer laws, the constant and the trim stay as measured,
    so this is the ratio term alone, against the plan's budget for mirror ratios. With scaler False
    the scaler's copies stay as measured, and the term is that of the summing and output mirrors.
    """
    x = np.linspace(span[0], span[1], 93)
    return float(np.max(np.abs(20 * np.log10(output(x, p) / output(x, with_design_ratios(p, scaler))))))


# mismatch, from the translinear loop

def loop_offset_sigma(areas):
    """Sigma of a squarer loop's threshold sum, V, from its devices' (kind, W*L) pairs."""
    return math.sqrt(sum((PELGROM_MV_UM[kind] * 1e-3) ** 2 / area for kind, area in areas))


def squarer_with_offset(current, cell, delta, overdrive):
    """A squarer whose loop carries a threshold error delta.

    With sqrt(Ia) + sqrt(Ib) = 2 sqrt(IB) (1 + delta / (2 Vov)) in place of the matched loop, the
    sum Ia + Ib gains 4 IB delta / (2 Vov) and the square falls by delta / Vov, to first order. This
    is the threshold-mismatch error of the squarer in Wide Range High Precision CMOS Exponential
    Circuit Based on Linear Least Squares Approach, Sec. 5, in this cell's normalisation.
    """
    ratio = delta / overdrive
    return square(current, cell) * (1 - ratio) + 2 * bias(cell) * ratio


# noise

def band_noise(frequencies, density, band=NOISE_BAND):
    """RMS of a density (per root hertz) over a band, trapezoidal on the given points."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise ModelError("a noise spectrum needs matching frequencies and densities")
    if frequencies[0] > band[0] or frequencies[-1] < band[1]:
        raise ModelError(f"the spectrum does not cover {band[0]:g} to {band[1]:g} Hz")
    if not np.isfinite(density).all() or (density < 0).any():
        raise ModelError("the noise density is negative or not a number")
    grid = np.linspace(band[0], band[1], 501)
    power = np.interp(np.log(grid), np.log(frequencies), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


# block runs

def run_deck(name, folder, substitutions=None):
    """Write the model deck NAME with the corner's header and netlist, run it, return its folder."""
    root = os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this through signoff")
    with open(os.path.join(root, "benches", "model", name + ".sp")) as handle:
        title, _, body = handle.read().partition("\n")
    for old, new in (substitutions or {}).items():
        if old not in body:
            raise ModelError(f"{name}.sp has no '{old}' to set")
        body = body.replace(old, new)
    body = body.replace("$ROOT", root)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "simulation interrupted" in text.lower():
        raise ModelError(f"ngspice failed on {name}.sp; see {log}")
    return text


def printed(text, name, deck):
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value.split()[0])
    raise ModelError(f"{deck} printed no {name}")


def measure_blocks(folder):
    """Block laws from the block run, the trim run at nine codes and the leakage run of one corner."""
    run_deck("blocks", folder)
    path = os.path.join(folder, "blocks.raw")
    data = read_raw(path)
    get = lambda name: np.asarray(column(data, name, path))
    ictl, ja, j2, j1 = get("ictl"), get("ja"), get("j2"), get("j1")
    ob, o2, summed, jo = get("ob"), get("o2"), get("sum"), get("jo")
    oo, trim, into, iout = get("oo"), get("trim"), get("ino"), get("iout")
    x = ictl / CONTROL_UNIT
    keep = (x >= 4.2) & (x <= 9.1)
    if keep.sum() < 50:
        raise ModelError(f"{path}: the block run holds too few points from x = 4.2 to 9.1")
    x, ictl, ja, j2, j1 = x[keep], ictl[keep], ja[keep], j2[keep], j1[keep]
    ob, o2, summed, jo = ob[keep], o2[keep], summed[keep], jo[keep]
    oo, trim, into, iout = oo[keep], trim[keep], into[keep], iout[keep]
    voo = get("voo")[keep]

    # summer gains by least squares over the sweep
    matrix = np.column_stack([ob, -o2])
    (summer_b, summer_2), *_ = np.linalg.lstsq(matrix, summed, rcond=None)

    laws = {
        "ratio_a": Law(x, ja / ictl),
        "ratio_2": Law(x, j2 / ictl),
        "ratio_1": Law(x, j1 / ictl),
        "kd": Law(x, get("kd")[keep]),
        "law_b": Law(ja, ob / fourth(ja)),
        "law_2": Law(j2, o2 / square(j2, "2")),
        "law_o": Law(jo, oo / square(jo, "o")),
        "trim_mid": Law(x, trim),
        "gain": Law(x, iout / into),
    }

    # the dac at every code, into SQo's output level at x = 4.4
    level = float(np.interp(4.4, x, voo))
    run_deck("trim", folder, {"{voo}": f"{level:.4f}"})
    path = os.path.join(folder, "trim.raw")
    trim_data = read_raw(path)
    codes = np.asarray(column(trim_data, "codes", path))
    currents = np.asarray(column(trim_data, "trim", path))
    if list(np.round(codes).astype(int)) != TRIM_CODES:
        raise ModelError(f"{path}: the trim run does not hold codes {TRIM_CODES}")
    trim_step = float(np.polyfit(codes, currents, 1)[0])

    text = run_deck("leakage", folder)
    constants = {
        "summer_b": float(summer_b),
        "summer_2": float(summer_2),
        "trim_step": trim_step,
        "trim_span": float(currents.max() - currents.min()),
        "idd_pd": printed(text, "idd_pd", "leakage.sp"),
        "iout_pd": printed(text, "iout_pd", "leakage.sp"),
    }
    return laws, constants


def measure_noise(folder, points):
    """Output current noise density at a few x, from .noise of the macro."""
    spectra = {}
    for x in points:
        text_x = f"{x * 10:g}u"
        sub = os.path.join(folder, f"noise_{x:g}")
        os.makedirs(sub, exist_ok=True)
        run_deck("noise", sub, {".param ictl=44u": f".param ictl={text_x}"})
        path = os.path.join(sub, "noise.raw")
        data = read_raw(path)
        spectra[x] = {
            "frequency": column(data, "frequency", path),
            "density": column(data, "onoise_spectrum", path),
        }
    return spectra


def transistor_sweep(folder):
    run_deck("macro", folder)
    path = os.path.join(folder, "macro.raw")
    data = read_raw(path)
    x = np.asarray(column(data, "ictl", path)) / CONTROL_UNIT
    return x, np.asarray(column(data, "iout", path))


def bench(noise_points):
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    label = f"{os.environ.get('SIGNOFF_CORNER', '')} {os.environ.get('SIGNOFF_TEMP', '')} C " \
            f"{os.environ.get('SIGNOFF_VDD', '')} V"
    laws, constants = measure_blocks(folder)
    noise = measure_noise(folder, noise_points)
    p = Parameters(laws, constants, noise, label)

    x, transistors = transistor_sweep(folder)
    keep = (x >= 4.3) & (x <= 9.05)
    agree = agreement_db(x[keep], output(x[keep], p), transistors[keep])
    p.constants["agree_db"] = agree
    p.save(os.path.join(folder, "parameters.json"))
    quartic, quadratic, linear, constant = coefficients(p)
    made = (quartic, quadratic, linear, constant)
    figures = {
        "agree_db": agree,
        "ratio_db": ratio_error_db(p),
        "mirror_db": ratio_error_db(p, scaler=False),
        "coef_err_pct": coefficient_error_pct(made),
        "coef_x4": quartic,
        "coef_x2": quadratic,
        "coef_x1": linear,
        "coef_x0": constant,
        "summer_b": constants["summer_b"],
        "summer_2": constants["summer_2"],
        "gain_x9": float(laws["gain"](9.0)),
        "trim_lsb_na": abs(constants["trim_step"]) * 1e9,
        "idd_pd_na": constants["idd_pd"] * 1e9,
    }
    for x_point, spectrum in noise.items():
        rms = band_noise(spectrum["frequency"], spectrum["density"])
        figures[f"noise_na_x{x_point:g}".replace(".", "p")] = rms * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        if argv[1] == "bench":
            points = (6.0,)
            if len(argv) == 4 and argv[2] == "--noise":
                points = tuple(float(value) for value in argv[3].split(","))
            elif len(argv) != 2:
                print(__doc__, file=sys.stderr)
                return 2
            return bench(points)
        if argv[1] == "sweeps":
            from gainlaw import model_sweeps
            return model_sweeps.main(argv[2:])
    except (ModelError, RawFileError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: unknown command {argv[1]}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
