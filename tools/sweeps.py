# ------------------------------------------------------------------
# sweeps.py   model blocker and intercept sweeps into doc/
# ------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from binquad.figures import BLOCKER_LEVELS, INTERCEPT_F1, level_name  # noqa: E402
from crossings import list_table  # noqa: E402

CONFIG = "signoff/binquad.toml"
CORNERS = ("typ", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
                    r"|nan|-?inf)$")


class SweepError(Exception):
    """A model run that failed or left figures that cannot be read."""


# ==================================================================
# Runs and their figures
# ==================================================================

def command(corner, out):
    return ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0",
            "-j", "1", "--out", str(out)]


def run_corners(out, jobs):
    """The model bench at every corner, jobs at a time; any failure stops the target."""
    waiting, running, failed = list(CORNERS), {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            log = open(out / f"{corner}.log", "w")
            running[corner] = (subprocess.Popen(command(corner, out / corner), cwd=ROOT,
                                                stdout=log, stderr=subprocess.STDOUT), log)
        time.sleep(5)
        for corner, (process, log) in list(running.items()):
            if process.poll() is not None:
                log.close()
                del running[corner]
                if process.returncode != 0:
                    failed.append(corner)
    if failed:
        raise SweepError(f"signoff sim failed at {', '.join(failed)} (logs in {out})")


def read_figures(path):
    """Every 'name = number' line of a command log; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise SweepError(f"{path}:{number}: not a figure line: {line.strip()!r}")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SweepError(f"{path}: no figures")
    return figures


def sweeps(figures, corner="corner"):
    """Blocker and intercept rows of one corner's figures; a missing figure is an error."""
    def take(name):
        if name not in figures:
            raise SweepError(f"{corner}: no figure {name}")
        if not math.isfinite(figures[name]):
            raise SweepError(f"{corner}: figure {name} is not finite")
        return figures[name]

    clip = take("sweep_blocker_clip_dbvp")
    blocker = [{"level": level,
                "gain": take(f"sweep_blocker_{level_name(level)}_gain_change_db"),
                "im3": take(f"sweep_blocker_{level_name(level)}_im3_dbc")}
               for level in BLOCKER_LEVELS]
    intercept = []
    for frequency in INTERCEPT_F1:
        name = f"sweep_oob_f{frequency / 1e6:g}"
        limit = take(f"{name}_clip_dbvp")
        value = figures.get(f"{name}_iip3_dbvp", math.nan)
        intercept.append({"f1": frequency / 1e6, "iip3": value, "clip": limit})
    return {"clip": clip, "blocker": blocker, "intercept": intercept}


# ==================================================================
# Record
# ==================================================================

def cell(value, digits=1):
    return "" if not math.isfinite(value) else f"{value:.{digits}f}"


def blocker_cells(found, index, level):
    """Tone change and IM3 at one blocker level, marked past the first stage's clip."""
    row = found["blocker"][index]
    mark = " *" if level > found["clip"] else ""
    return [f"{cell(row['gain'], 3)}{mark}", f"{cell(row['im3'])}{mark}"]


def corner_table(first, columns, keys, cells):
    """A list table with one row a key and the columns of every corner side by side."""
    header = [first] + [f"{corner} {column}" for corner in CORNERS for column in columns]
    return list_table(header, ([f"{key:g}"] + [text for corner in CORNERS for text in cells(corner, index, key)]
                               for index, key in enumerate(keys)))


def record(found, run):
    """doc/sweeps.rst text."""
    lines = [".. " + "-" * 66,
             ".. sweeps.rst   model blocker and intercept sweeps (generated)",
             ".. " + "-" * 66,
             "",
             ".. Written by tools/sweeps.py (make sweeps). Do not edit by hand.",
             "",
             "=========================",
             "1. Model blocker sweeps",
             "=========================",
             "",
             f"The figures below come from the chain model in the narrow mode, run by {run}.",
             "Each corner's model is fitted from its own block benches, the OTA extracted",
             "and the rest schematic. The tones sit at 1.0 and 1.2 MHz, sized for 0.3 V",
             "peak each at the output, and the blocker at 20 MHz.",
             "",
             "1.1 Blocker level",
             "=================",
             "",
             "The level at which the first stage reaches its output range (its 1 MHz gain",
             "1 dB compressed) beside the full-scale tones is given first for each corner.",
             "Rows past that level are marked with an asterisk, and the model does not",
             "hold there.",
             ""]
    lines += list_table(["corner", "first stage clip (dBVp)"],
                        ([corner, cell(found[corner]["clip"])] for corner in CORNERS))
    lines += ["", "The tones' change and the in-band IM3 against the blocker's level are below.", ""]
    lines += corner_table("blocker (dBVp)", ["tone change (dB)", "IM3 (dBc)"], BLOCKER_LEVELS,
                          lambda corner, index, level: blocker_cells(found[corner], index, level))
    lines += ["", "1.2 Out-of-band intercept", "=========================", "",
              "The two tones lie at f1 and 2 f1 - 2 MHz, -30 dBVp each, so the product",
              "falls at 2 MHz, and the intercept is referred to the input. The level at",
              "which the first stage clips with both tones at equal level is given beside",
              "it. The Gm cell's cubic is the one measured at 20 and 38 MHz, so away from",
              "those tones only the transfer of the chain follows the frequency.", ""]
    lines += corner_table("f1 (MHz)", ["IIP3 (dBVp)", "clip (dBVp)"], [f / 1e6 for f in INTERCEPT_F1],
                          lambda corner, index, _: [cell(found[corner]["intercept"][index][key])
                                                    for key in ("iip3", "clip")])
    return "\n".join(lines) + "\n"


def plot(found, path, title, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    for corner in CORNERS:
        if kind == "intercept":
            rows = found[corner]["intercept"]
            axes.plot([row["f1"] for row in rows], [row["iip3"] for row in rows], "o-",
                      color=colours[corner], label=corner, markersize=3)
            continue
        rows = found[corner]["blocker"]
        key = "im3" if kind == "im3" else "gain"
        axes.plot([row["level"] for row in rows], [row[key] for row in rows], "o-",
                  color=colours[corner], label=corner, markersize=3)
        axes.axvline(found[corner]["clip"], color=colours[corner], linestyle="--", linewidth=1)
    if kind == "intercept":
        axes.axhline(-10, color="grey", linestyle=":", linewidth=1)
        axes.set_xlabel("lower tone f1 (MHz), f2 = 2 f1 - 2 MHz")
        axes.set_ylabel("out-of-band IIP3 (dBVp)")
    else:
        axes.set_xlabel("20 MHz blocker (dBVp), dashed: first stage clip")
        axes.set_ylabel("in-band IM3 (dBc)" if kind == "im3" else "tone change (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError("git describe failed")
    return done.stdout.strip()


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Model blocker and intercept sweeps.")
    parser.add_argument("--out", default="build/sweeps")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--logs", action="store_true",
                        help="read the logs of an earlier run in --out instead of running")
    args = parser.parse_args(argv)
    out, doc = ROOT / args.out, ROOT / args.doc
    try:
        # the logs keep the commit that ran them
        if args.logs:
            if not (out / "revision").is_file():
                raise SweepError(f"{out / 'revision'}: no such file")
            version = (out / "revision").read_text().strip()
        else:
            version = commit()
            out.mkdir(parents=True, exist_ok=True)
            (out / "revision").write_text(version + "\n")
            run_corners(out, args.jobs)
        found = {corner: sweeps(read_figures(out / corner / "spec" / "model" / corner
                                             / "command.log"), corner)
                 for corner in CORNERS}
        run = (f"commit {version}, ``signoff sim {CONFIG} model --corner C --samples 0"
               f" -j 1`` at each corner (make sweeps)")
        (doc / "sweeps.rst").write_text(record(found, run))
        caption = f"commit {version}, make sweeps"
        plot(found, doc / "sweeps_blocker_im3.png", f"Narrow IM3 against a 20 MHz blocker, model, {caption}", "im3")
        plot(found, doc / "sweeps_blocker_gain.png", f"Tone change against a 20 MHz blocker, model, {caption}", "gain")
        plot(found, doc / "sweeps_intercept.png", f"Out-of-band IIP3, product at 2 MHz, model, {caption}", "intercept")
    except SweepError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    print(f"wrote {doc / 'sweeps.rst'} and three plots from {version}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
