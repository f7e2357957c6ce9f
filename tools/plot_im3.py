# ------------------------------------------------------------------
# plot_im3.py   datasheet plot of narrow IM3 against output level
# ------------------------------------------------------------------

"""Plot the narrow in-band IM3 of an im3 bench sweep against the output tone level.

Usage: python3 tools/plot_im3.py SWEEP_FOLDER OUTPUT.png "CAPTION"
SWEEP_FOLDER holds one run folder for each level, each with im3_narrow.raw.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from binquad.measure import db, im3, load_plot, signal  # noqa: E402

OUT = ("v(outp)", "v(outn)")
WINDOW = 5e-6
LIMIT_DBC = -55


def level_and_im3(path):
    """(output tone level in dBVp differential, IM3 in dBc) of one run."""
    plot = load_plot(path, [OUT], "tran")
    figure, detail = im3(plot.scale, signal(plot, OUT), 1.0e6, 1.2e6, WINDOW)
    return db(min(detail["tone1"], detail["tone2"])), figure


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, output, caption = Path(argv[1]), argv[2], argv[3]
    paths = sorted(folder.glob("*/im3_narrow.raw"))
    if len(paths) < 2:
        sys.exit(f"{folder}: {len(paths)} runs with im3_narrow.raw, a sweep needs two or more")
    points = sorted(level_and_im3(path) for path in paths)
    level, figure_dbc = np.array(points).T

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(level, figure_dbc, "o-", label="narrow, typ")
    full = np.argmin(np.abs(level - db(0.3)))
    axes.plot(level, figure_dbc[full] + 2 * (level - level[full]), ":", color="grey",
              label="2 dB/dB through full scale")
    axes.axhline(LIMIT_DBC, color="red", linewidth=0.8, linestyle="--", label="limit at full scale")
    axes.axvline(db(0.3), color="grey", linewidth=0.8, label="full scale, 0.3 Vp a tone")
    axes.set_xlabel("output level of each tone (dBVp, differential)")
    axes.set_ylabel("IM3 (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
