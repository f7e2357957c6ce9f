# ------------------------------------------------------------------
# measure.py   IM3, intercept and selectivity figures from raw files
# ------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

from .rawfile import RawFileError, read_raw
from .tones import MeasureError, tone_amplitudes


def db(ratio):
    return 20.0 * math.log10(ratio)


# figures

def im3(time, signal, f1, f2, window=10e-6):
    """Worse third-order product relative to the smaller tone, in dBc.

    Returns the figure with the four amplitudes behind it.
    """
    low, high = 2 * f1 - f2, 2 * f2 - f1
    a1, a2, p_low, p_high = tone_amplitudes(time, signal, [f1, f2, low, high], window)
    reference = min(a1, a2)
    worse = max(p_low, p_high)
    if reference <= 0:
        raise MeasureError("no tone in the record")
    if worse <= 0:
        raise MeasureError("third-order products are exactly zero")
    detail = {"tone1": a1, "tone2": a2, "product_low": p_low, "product_high": p_high,
              "worse": "2f1-f2" if p_low >= p_high else "2f2-f1"}
    return db(worse / reference), detail


def intercept(time, out, inp, f1, f2, gain_at_product, window):
    """Input intercept in dBVp of the product 2 f1 - f2, referred by the gain.

    With input tones a1 and a2 and an input-referred product p, the cubic
    intercept is sqrt(a1^2 a2 / p). For equal tones this is the familiar
    P_in + (P_in - P_im3,in) / 2.
    """
    product = abs(2 * f1 - f2)
    a1, a2 = tone_amplitudes(time, inp, [f1, f2], window, coherent_with=[product])
    (p_out,) = tone_amplitudes(time, out, [product], window, coherent_with=[f1, f2])
    if min(a1, a2) <= 0:
        raise MeasureError("no input tone in the record")
    if p_out <= 0:
        raise MeasureError("product is exactly zero")
    p_in = p_out / gain_at_product
    figure = (2 * db(a1) + db(a2) - db(p_in)) / 2
    detail = {"input_tone1_dbvp": db(a1), "input_tone2_dbvp": db(a2),
              "product_in_dbvp": db(p_in), "gain_db": db(gain_at_product)}
    return figure, detail


def cubic_intercept(records, f1, f2, gain_at_product, window, agree=1.0):
    """Input intercept that holds at every level of records [(time, out, inp)].

    A cubic product grows 3 dB for each dB of input, so its intercept does not
    depend on the level. The levels must lie at least 3 dB apart and their
    intercepts within agree dB; the lowest intercept is the figure.
    """
    if len(records) < 2:
        raise MeasureError("an intercept needs records at two input levels")
    found = []
    for time, out, inp in records:
        figure, detail = intercept(time, out, inp, f1, f2, gain_at_product, window)
        level = (detail["input_tone1_dbvp"] + detail["input_tone2_dbvp"]) / 2
        found.append((level, figure, detail))
    found.sort(key=lambda item: item[0])
    levels = [level for level, _, _ in found]
    figures = [figure for _, figure, _ in found]
    if min(b - a for a, b in zip(levels, levels[1:])) < 3:
        raise MeasureError("input levels " + ", ".join(f"{level:.2f}" for level in levels)
                           + " dBVp lie less than 3 dB apart")
    spread = max(figures) - min(figures)
    if spread > agree:
        pairs = ", ".join(f"{figure:.2f} dBVp at {level:.2f} dBVp" for level, figure, _ in found)
        raise MeasureError(f"intercepts {pairs} differ by {spread:.2f} dB, more than {agree:g} dB:"
                           " the product does not follow a cubic")
    detail = {"levels_dbvp": levels, "intercepts_dbvp": figures, "spread_db": spread}
    for number, (_, _, each) in enumerate(found):
        detail |= {f"{key}_{number}": value for key, value in each.items()}
    return min(figures), detail


def selectivity(time, out, inp, f_tone, f_blocker, window):
    """Gain at the tone less gain at the blocker, each from its own tone, in dB."""
    out_tone, out_blocker = tone_amplitudes(time, out, [f_tone, f_blocker], window)
    in_tone, in_blocker = tone_amplitudes(time, inp, [f_tone, f_blocker], window)
    if min(in_tone, in_blocker, out_tone, out_blocker) <= 0:
        raise MeasureError("a tone is missing at the input or the output")
    gain_tone = out_tone / in_tone
    gain_blocker = out_blocker / in_blocker
    detail = {"gain_tone_db": db(gain_tone), "gain_blocker_db": db(gain_blocker)}
    return db(gain_tone / gain_blocker), detail


def ac_gain(frequency, response, at):
    """Magnitude of a complex response at one frequency, interpolated if needed."""
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(frequency)
    frequency, response = frequency[order], np.asarray(response)[order]
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz is outside the ac sweep"
                           f" ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    nearest = int(np.argmin(np.abs(frequency - at)))
    if abs(frequency[nearest] - at) <= 1e-9 * at:
        return float(abs(response[nearest]))
    real = np.interp(at, frequency, response.real)
    imag = np.interp(at, frequency, response.imag)
    return float(abs(complex(real, imag)))


# vectors from raw files

def split_pair(text):
    """'v(a),v(b)', 'v(a,b)' or 'a,b' to a list of one or two vector names."""
    text = text.strip()
    match = re.fullmatch(r"[vV]\(\s*([^,()]+?)\s*,\s*([^,()]+?)\s*\)", text)
    if match:
        return [f"v({match.group(1)})", f"v({match.group(2)})"]
    names, depth, current = [], 0, ""
    for char in text:
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        if char == "," and depth == 0:
            names.append(current.strip())
            current = ""
        else:
            current += char
    names.append(current.strip())
    if not 1 <= len(names) <= 2 or not all(names):
        raise MeasureError(f"expected one vector or a differential pair, got {text!r}")
    return names


def load_plot(path, names, kind):
    """The first plot of the wanted kind that holds every name."""
    plots = read_raw(path)
    wanted = [name for pair in names for name in pair]
    for plot in plots:
        if plot.complex != (kind == "ac"):
            continue
        if all(plot.find(name) is not None for name in wanted):
            return plot
    kinds = [plot for plot in plots if plot.complex == (kind == "ac")]
    if not kinds:
        raise MeasureError(f"{path}: no {'ac' if kind == 'ac' else 'transient'} plot")
    missing = [name for name in wanted if kinds[0].find(name) is None]
    raise MeasureError(f"{path}: no vector {', '.join(missing)} (has {', '.join(kinds[0].names)})")


def signal(plot, pair):
    vectors = [plot.vector(name) for name in pair]
    return vectors[0] - vectors[1] if len(vectors) == 2 else vectors[0]


# command line

def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m binquad.measure",
                                     description="Binquad figures from ngspice raw files.")
    sub = parser.add_subparsers(dest="figure", required=True)

    one = sub.add_parser("im3", help="in-band two-tone IM3 in dBc")
    one.add_argument("--raw", required=True, help="transient raw file")
    one.add_argument("--out", required=True, help="output vector or pair, e.g. v(outp),v(outn)")
    one.add_argument("--f1", type=float, default=1.0e6)
    one.add_argument("--f2", type=float, default=1.2e6)
    one.add_argument("--window", type=float, default=10e-6)
    one.add_argument("--name", default="im3_dbc")

    two = sub.add_parser("oob", help="out-of-band IIP3 in dBVp")
    two.add_argument("--raw", required=True, nargs="+",
                     help="transient raw files, one for each input level")
    two.add_argument("--ac", required=True, help="ac raw file of the same run")
    two.add_argument("--out", required=True)
    two.add_argument("--in", dest="inp", required=True, help="filter input pins")
    two.add_argument("--f1", type=float, default=20e6, help="tone doubled in the product")
    two.add_argument("--f2", type=float, default=38e6)
    two.add_argument("--window", type=float, default=4e-6)
    two.add_argument("--agree", type=float, default=1.0,
                     help="largest spread of the intercepts over the levels, in dB")
    two.add_argument("--name", default="iip3_dbvp")

    three = sub.add_parser("selectivity", help="gain at the tone less gain at the blocker in dB")
    three.add_argument("--raw", required=True, help="transient raw file")
    three.add_argument("--out", required=True)
    three.add_argument("--in", dest="inp", required=True, help="filter input pins")
    three.add_argument("--f1", type=float, default=1e6, help="wanted tone")
    three.add_argument("--f2", type=float, default=20e6, help="blocker")
    three.add_argument("--window", type=float, default=4e-6)
    three.add_argument("--name", default="selectivity_db")
    for each in (one, two, three):
        each.add_argument("--verbose", action="store_true", help="amplitudes on stderr")
    return parser


def run(args):
    out = split_pair(args.out)
    if args.figure == "im3":
        plot = load_plot(args.raw, [out], "tran")
        return im3(plot.scale, signal(plot, out), args.f1, args.f2, args.window)
    inp = split_pair(args.inp)
    if args.figure == "selectivity":
        plot = load_plot(args.raw, [out, inp], "tran")
        return selectivity(plot.scale, signal(plot, out), signal(plot, inp),
                           args.f1, args.f2, args.window)
    sweep = load_plot(args.ac, [out, inp], "ac")
    response = signal(sweep, out) / signal(sweep, inp)
    gain = ac_gain(sweep.scale, response, abs(2 * args.f1 - args.f2))
    records = []
    for path in args.raw:
        plot = load_plot(path, [out, inp], "tran")
        records.append((plot.scale, signal(plot, out), signal(plot, inp)))
    return cubic_intercept(records, args.f1, args.f2, gain, args.window, args.agree)


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", args.name):
        parser.error(f"bad --name {args.name!r}")
    try:
        figure, detail = run(args)
    except (RawFileError, MeasureError, KeyError) as error:
        message = error.args[0] if isinstance(error, KeyError) else str(error)
        print(f"binquad.measure {args.figure}: {message}", file=sys.stderr)
        return 1
    if not math.isfinite(figure):
        print(f"binquad.measure {args.figure}: figure is not finite", file=sys.stderr)
        return 1
    if args.verbose:
        for key, value in detail.items():
            print(f"{key}: {value}", file=sys.stderr)
    print(f"{args.name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
