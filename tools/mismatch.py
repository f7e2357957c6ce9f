# ------------------------------------------------------------------
# mismatch.py   mismatch samples at typ, datasheet record
# ------------------------------------------------------------------

"""Run fixed-seed mismatch samples of the narrow IM3, ac and op benches at typ
and write doc/mismatch.rst.

Usage: python3 tools/mismatch.py [--samples 30] [-j 2]
"""

import argparse
import datetime
import math
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from crossings import ROOT, limit_text, list_table, misses, read_config, revision, trouble  # noqa: E402

CONFIG = "signoff/binquad.toml"
OUTPUT = "doc/mismatch.rst"
BUILD = "build/mismatch"
TIMEOUT_S = 4 * 3600

# bench, its configuration, options, bench that its rows name, figures left out
# The narrow im3 runs under crossings/binquad.toml, whose post-script reads
# the narrow record alone. The sign-off bench also reads the wide record,
# which narrow_only=1 leaves out, and fails there.
RUNS = [
    ("im3_narrow", "crossings/binquad.toml", ["--at", "narrow_only=1"], "im3", {"wide_dbc"}),
    ("ac", CONFIG, [], "ac", set()),
    ("op", CONFIG, [], "op", set()),
]

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SUMMARY_ITEM = re.compile(r"[A-Za-z_][A-Za-z0-9_]*=[^,]+")


# ==================================================================
# Rows and figures
# ==================================================================

def figure_rows(rows, bench, left_out):
    """{figure: the row that gives its limit} for one bench, stretch rows aside."""
    found = {}
    for row in rows:
        source, name = row["figure"].split(".", 1)
        if source == bench and name not in left_out and not row.get("stretch"):
            found.setdefault(name, row)
    return found


def margin(row, value):
    """Distance of a value inside its limits, negative beyond them."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def printed(folder):
    """{name: [values]} of the 'name = number' lines of a run and its post-script."""
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if not match:
                continue
            try:
                number = float(match[2])
            except ValueError:
                continue
            values.setdefault(match[1].lower(), []).append(number)
    return values


# ==================================================================
# Runs
# ==================================================================

def command(bench, config, options, samples, jobs):
    return ["signoff", "sim", config, bench, "--corner", "typ", "--samples", str(samples), "-j", str(jobs),
            "--out", f"{BUILD}/{bench}", *options]


def summary_failures(text, bench):
    """signoff's summary lines of a bench that hold a failed run or a figure without a value."""
    bad = []
    for line in text.splitlines():
        head, colon, tail = line.partition(": ")
        if not colon or not head.startswith(bench + " "):
            continue
        items = SUMMARY_ITEM.findall(tail)
        if "runs failed" in tail or not items or ", ".join(items) != tail.strip() \
                or any(item.endswith("=none") for item in items):
            bad.append(line.strip())
    return bad


def run(bench, config, options, samples, jobs, figures):
    """({figure: [one value a sample]}, argv); exits with a message when a run failed."""
    argv = command(bench, config, options, samples, jobs)
    print(shlex.join(argv), flush=True)
    try:
        done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"{bench}: timed out after {TIMEOUT_S} s, no record written")
    except OSError as error:
        sys.exit(f"{bench}: could not start signoff ({error.strerror}), no record written")
    text = done.stdout + done.stderr
    log = ROOT / BUILD / f"{bench}.log"
    log.write_text(shlex.join(argv) + "\n" + text)

    # A missed row also ends signoff sim with status 1, and the record shows it.
    failures = trouble(text) + summary_failures(done.stdout, bench)
    if done.returncode not in (0, 1):
        failures.append(f"exit status {done.returncode}")
    if failures:
        sys.exit(f"{bench}: a run failed ({failures[0]}); see {log}, no record written")

    folders = {}
    for folder in (ROOT / BUILD / bench / "spec" / bench).glob("*"):
        match = re.search(r"_sample_(\d+)$", folder.name)
        if match and folder.is_dir():
            folders[int(match[1])] = folder
    if sorted(folders) != list(range(1, samples + 1)):
        sys.exit(f"{bench}: {len(folders)} sample runs found, {samples} asked for; see {log}, no record written")

    found = {name: [] for name in figures}
    for sample, folder in sorted(folders.items()):
        values = printed(folder)
        for name, row in figures.items():
            numbers = values.get(name.lower(), [])
            if not numbers or not all(math.isfinite(number) for number in numbers):
                sys.exit(f"{bench}: sample {sample} printed no figure {name}; see {folder}, no record written")
            found[name].append(worst(row, numbers))
    return found, argv


# ==================================================================
# Record
# ==================================================================

def statistics_row(bench, name, row, values):
    outside = sum(misses(row, value) for value in values)
    return {"figure": f"{bench}.{name}", "about": row.get("about", row["name"]), "limit": limit_text_plain(row),
            "unit": row.get("unit", ""), "worst": worst(row, values), "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values), "outside": outside}


def limit_text_plain(row):
    return limit_text({key: value for key, value in row.items() if key != "corners"})


def number(value):
    return f"{value:.4g}"


def record(results, commands, samples, invocation, source, when):
    out = [".. " + "-" * 66,
           ".. mismatch.rst   chain figures over mismatch samples at typ",
           ".. " + "-" * 66, "",
           "=" * 20, "1. Mismatch samples", "=" * 20, "",
           "This file is generated by ``tools/mismatch.py`` (``make mismatch``). It holds the",
           f"spread of the chain's figures over {samples} fixed-seed mismatch samples at the",
           "typical corner. The chain simulates the OTA extracted from its layout, with the",
           "Gm cell, the bias block and the banks as schematics.", "",
           f"The figures come from commit {source}, written on {when} by",
           f"``{invocation}``, which ran the commands below.", "",
           ".. code-block:: none", ""]
    out += ["   " + shlex.join(argv) for argv in commands]
    out += ["", "signoff draws the same seeds (1 to N) on every run, so a run of the same tree",
            "gives the same figures. The im3 bench runs its narrow mode alone. The worst",
            "sample is the one nearest its limit or furthest beyond it, and sigma is the",
            "sample standard deviation.", "",
            "=" * 10, "2. Figures", "=" * 10, "",
            "The figures of the three benches over the samples are below.", ""]
    header = ["figure", "description", "limit", "unit", "worst", "mean", "sigma", "outside the limit"]
    out += list_table(header, ([f"``{result['figure']}``", result["about"], result["limit"], result["unit"],
                                number(result["worst"]), number(result["mean"]), number(result["sigma"]),
                                f"{result['outside']} of {samples}"] for result in results))
    out.append("")
    return "\n".join(out)


# ==================================================================
# Main
# ==================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="Mismatch samples of the chain at typ.")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("-j", type=int, default=2, help="runs at once, one ngspice thread each")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples needs 2 or more, for a sigma")

    _, rows = read_config(CONFIG)
    source = revision()
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    results, commands = [], []
    for bench, config, options, row_bench, left_out in RUNS:
        figures = figure_rows(rows, row_bench, left_out)
        if not figures:
            sys.exit(f"no row of {CONFIG} names a figure of {row_bench}")
        found, used = run(bench, config, options, args.samples, args.j, figures)
        commands.append(used)
        results += [statistics_row(row_bench, name, figures[name], found[name]) for name in figures]

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    invocation = "python3 tools/mismatch.py " + shlex.join(argv) if argv else "python3 tools/mismatch.py"
    (ROOT / args.output).write_text(record(results, commands, args.samples, invocation.strip(), source, when))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
