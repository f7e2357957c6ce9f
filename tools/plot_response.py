# ------------------------------------------------------------------
# plot_response.py   datasheet plot of the chain's response
# ------------------------------------------------------------------

"""Plot the narrow and wide responses of ac bench runs at one or more corners.

Usage: python3 tools/plot_response.py OUTPUT.png "CAPTION" CORNER=RUN_FOLDER ...
Each RUN_FOLDER holds ac_narrow.raw and ac_wide.raw, as written by benches/ac.sp.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from binquad.rawfile import read_raw  # noqa: E402


def response(path):
    plot = read_raw(path)[0]
    gain = (plot.vector("v(outp)") - plot.vector("v(outn)")) / (plot.vector("v(inp)") - plot.vector("v(inn)"))
    return np.abs(plot.scale), 20 * np.log10(np.abs(gain))


def main(argv):
    if len(argv) < 4 or not all("=" in run for run in argv[3:]):
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    output, caption = argv[1], argv[2]
    runs = [run.split("=", 1) for run in argv[3:]]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (corner, folder) in zip(colours, runs):
        for mode, style in (("narrow", "-"), ("wide", "--")):
            frequency, gain = response(Path(folder) / f"ac_{mode}.raw")
            axes.semilogx(frequency, gain, style, color=colour, linewidth=1.2, label=f"{corner}, {mode}")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-40, 25)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
