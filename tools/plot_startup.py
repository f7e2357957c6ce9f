# ------------------------------------------------------------------
# plot_startup.py   datasheet plot of the chain's start-up
# ------------------------------------------------------------------

"""Plot VDD, settle and both stages' output common modes of one startup bench run.

Usage: python3 tools/plot_startup.py RUN_FOLDER OUTPUT.png "CAPTION"
RUN_FOLDER holds startup.raw, as written by benches/startup.sp.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from binquad.rawfile import read_raw  # noqa: E402


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, output, caption = Path(argv[1]), argv[2], argv[3]
    plot = read_raw(folder / "startup.raw")[0]
    time_us = plot.scale.real * 1e6
    traces = [
        ("VDD", plot.vector("v(vdd)")),
        ("settle", plot.vector("v(xdut.settle)")),
        ("TIA output common mode", (plot.vector("v(xdut.tp)") + plot.vector("v(xdut.tn)")) / 2),
        ("biquad output common mode", (plot.vector("v(outp)") + plot.vector("v(outn)")) / 2),
    ]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, trace in traces:
        axes.plot(time_us, trace.real, linewidth=1.0, label=label)
    axes.set_xlim(time_us[0], time_us[-1])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(caption, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
