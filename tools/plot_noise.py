# ------------------------------------------------------------------
# plot_noise.py   datasheet plot of the input noise density
# ------------------------------------------------------------------

"""Plot the input-referred noise density of a noise bench run made with spectrum=1.

Usage: python3 tools/plot_noise.py RUN_FOLDER OUTPUT.png "CAPTION"
RUN_FOLDER holds noise.raw, as written by benches/noise.sp.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from binquad.rawfile import read_raw  # noqa: E402

LIMIT_NV = 8


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, output, caption = Path(argv[1]), argv[2], argv[3]
    plot = read_raw(folder / "noise.raw")[0]
    frequency = np.abs(plot.scale)
    density = np.abs(plot.vector("inoise_spectrum")) * 1e9
    if len(frequency) < 10:
        sys.exit(f"{folder / 'noise.raw'}: {len(frequency)} points, not a spectrum")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.loglog(frequency, density, label="input-referred, narrow, typ")
    axes.plot([1e6], [LIMIT_NV], "v", color="red", label=f"limit at 1 MHz, {LIMIT_NV} nV/rtHz")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(1, 100)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
