# ------------------------------------------------------------------
# crossings.py   chain benches at the crossing corners, datasheet
# ------------------------------------------------------------------

"""Run the chain's benches at each crossing corner and write doc/crossings.rst.

Usage: python3 tools/crossings.py [-j 6] [--corner NAME ...] [--bench NAME ...]

The crossings are the corners that crossings/binquad.toml adds to the
sign-off configuration. The rows and their limits are read from that
configuration and the files that it includes.
"""

import argparse
import concurrent.futures
import datetime
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/binquad.toml"
OUTPUT = "doc/crossings.rst"
BUILD = "build/crossings"
TIMEOUT_S = 3600

# im3 runs its narrow mode alone, under its own bench name
STANDS_IN = {"im3": "im3_narrow"}
LEFT_OUT = {"im3.wide_dbc": "wide mode left out of the crossings"}
BENCHES = ["ac", "noise", "op", "stability", "im3_narrow", "cmstep", "startup"]
LONG = ["function", "oob"]


# ==================================================================
# Configuration
# ==================================================================

def read_config(path, source=None):
    """Corners and rows of a configuration and its includes, each tagged by its file."""
    config = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], []
    if "include" in config:
        corners, rows = read_config(config["include"])
    corners += [dict(corner, file=path) for corner in config.get("corner", [])]
    rows += [dict(row, file=path) for row in config.get("spec", [])]
    return corners, rows


def row_of(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    sys.exit(f"no row {name} in {CONFIG}")


def at_options(bench, rows):
    """--at options of a bench at the crossings, taken from the rows that name it."""
    if bench == "im3_narrow":
        return ["--at", "narrow_only=1"]
    if bench == "cmstep":
        options = []
        for key, levels in row_of(rows, "cm_recovery")["at"].items():
            options += ["--at", f"{key}=" + ",".join(f"{level:g}" for level in levels)]
        return options
    if bench == "startup":
        at = row_of(rows, "startup")["at"]
        return ["--at", f"ramp_us={max(at['ramp_us']):g}",
                "--at", "incm=" + ",".join(f"{incm:g}" for incm in at["incm"])]
    return []


# ==================================================================
# Runs
# ==================================================================

def command(bench, corner, rows):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{BUILD}/{corner}/{bench}", *at_options(bench, rows)]


def figures(text, bench):
    """[{figure: [values]}], one for each run of a bench, from what signoff sim prints."""
    runs = []
    for line in text.splitlines():
        head, colon, tail = line.partition(": ")
        words = head.split()
        if not colon or len(words) < 2 or words[0] != bench or not all("=" in word for word in words[2:]):
            continue
        found = {}
        # several values under one name are printed as their range, least..greatest
        for name, value in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)=([^,\s]+)", tail):
            try:
                found.setdefault(name, []).extend(float(end) for end in value.split(".."))
            except ValueError:
                pass
        runs.append(found)
    return runs


def run(bench, corner, rows):
    """(figures, failure) of one bench at one crossing; failure is None or its reason."""
    argv = command(bench, corner, rows)
    try:
        done = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return {}, f"timed out after {TIMEOUT_S} s"
    except OSError as error:
        return {}, f"could not start signoff ({error.strerror})"
    log = ROOT / BUILD / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(shlex.join(argv) + "\n" + done.stdout + done.stderr)
    found = figures(done.stdout, bench)
    # A missed row also ends signoff sim with status 1. Its figure is then
    # judged here, and only a run that failed counts as a failure.
    if done.returncode != 0 and (done.returncode != 1 or trouble(done.stdout + done.stderr)):
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return found, f"exit status {done.returncode}: {last[0]}"
    if not found:
        return found, "printed no figure"
    return found, None


def trouble(text):
    """Lines of signoff's output that say a run failed, rather than that a row missed."""
    return [line for line in text.splitlines()
            if "not measured" in line or "ngspice: Error" in line or "SIGNOFF ERROR" in line
            or line.startswith("Traceback")]


def logged_revision():
    """The commit that a run in the build folder started from, as it recorded it."""
    path = ROOT / BUILD / "revision"
    return path.read_text().strip() if path.is_file() else None


def from_log(bench, corner):
    """(figures, failure) of one bench at one crossing, read back from its log."""
    log = ROOT / BUILD / corner / f"{bench}.log"
    if not log.is_file():
        return {}, None
    text = log.read_text()
    found = figures(text, bench)
    lines = trouble(text)
    if lines:
        return found, f"as logged: {lines[0].strip()}"
    if not found:
        return found, "printed no figure"
    return found, None


# ==================================================================
# Datasheet
# ==================================================================

def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    if "corners" in row:
        text += f" ({', '.join(row['corners'])} only)"
    return text


def misses(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def worst(row, values):
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    outside = [value for value in values if misses(row, value)]
    return (outside or values)[0]


def cell(row, corner, results):
    bench, name = row["figure"].split(".", 1)
    bench = STANDS_IN.get(bench, bench)
    if (bench, corner) not in results:
        return "not run"
    runs, failure = results[bench, corner]
    if failure is not None:
        return "FAILED, run failed"
    if not runs or any(name not in found for found in runs):
        return "FAILED, no figure"
    value = worst(row, [value for found in runs for value in found[name]])
    text = f"{value:.4g}"
    if misses(row, value):
        return f"**{text} MISS**" if "corners" not in row else f"{text} (over, not judged here)"
    return text


def list_table(header, rows):
    """A reStructuredText list table, its header row first."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        lines += [("   * - " if index == 0 else "     - ") + str(text) for index, text in enumerate(row)]
    return lines


def table(rows, crossings, results):
    header = ["row", "limit", "unit"] + [corner["name"] for corner in crossings]
    return list_table(header, ([row.get("about", row["name"]), limit_text(row), row.get("unit", "")]
                               + [cell(row, corner["name"], results) for corner in crossings]
                               for row in rows))


def crossing_table(crossings):
    header = ["crossing", "MOS", "res, cap, hbt", "VDD (V)", "temp (C)"]
    return list_table(header, ([corner["name"], corner["process"], corner.get("res", "typ"),
                                f"{corner['vdd']:.2f}", f"{corner['temp']:g}"] for corner in crossings))


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def datasheet(crossings, rows, benches, results, invocation, source, from_logs=False):
    judged = [row for row in rows if not row.get("stretch") and "samples" not in row
              and row["figure"] not in LEFT_OUT
              and STANDS_IN.get(row["figure"].split(".")[0], row["figure"].split(".")[0]) in BENCHES]
    left_out = [row for row in rows if row not in judged]
    specification = [row for row in judged if row["file"] != "signoff/binquad.toml"]
    own = [row for row in judged if row["file"] == "signoff/binquad.toml"]
    failures = sorted((corner, bench, failure) for (bench, corner), (_, failure) in results.items()
                      if failure is not None)
    for row in specification + own:
        bench = STANDS_IN.get(row["figure"].split(".")[0], row["figure"].split(".")[0])
        for corner in crossings:
            if cell(row, corner["name"], results) == "FAILED, no figure":
                failures.append((corner["name"], bench, f"no figure for the row {row['name']}"))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_benches = ", ".join(bench for bench in BENCHES if bench in benches)

    out = [".. " + "-" * 66,
           ".. crossings.rst   chain figures at the crossing corners",
           ".. " + "-" * 66, "",
           "=" * 21, "1. Crossing corners", "=" * 21, "",
           "This file is generated by ``tools/crossings.py``. It holds the chain's figures at the",
           "crossing corners that the specification's ranges allow and that the sign-off corners",
           "do not reach. The chain simulates the OTA extracted from its layout, with the Gm",
           "cell, the bias block and the banks as schematics.", "",
           f"The figures come from commit {source}, written on {when} by",
           f"``{invocation}``.",
           f"The benches run were {run_benches}.", "",
           "The crossings are the corners of ``crossings/binquad.toml`` listed below.", ""]
    if from_logs:
        out += ["The figures were read back from the logs that the runs of that commit left in",
                "``build/crossings``. A run without a log, because it was stopped before it",
                "finished, is marked not run.", ""]
    out += crossing_table(crossings)
    out += ["", "Each bench runs once at each crossing through ``signoff sim`` with one ngspice",
            "thread. The im3 bench runs its narrow mode alone, cmstep runs at the steps of the",
            "recovery row, and startup runs at the longest ramp of the start-up row with the",
            "source common mode at each of that row's values. A row with several runs gives",
            "its worst figure. A figure outside its limit is marked MISS, a run that failed or",
            "printed no figure is marked FAILED, and a run that was left out or did not finish",
            "is marked not run. A row held at typical only is printed here and not judged.", ""]
    out += ["=" * 22, "2. Specification rows", "=" * 22, "",
            "The rows of the specification that these benches measure are below.", ""]
    out += table(specification, crossings, results)
    out += ["", "=" * 12, "3. Own rows", "=" * 12, "",
            "The rows that the project adds in its sign-off configuration are below.", ""]
    out += table(own, crossings, results)
    out += ["", "=" * 11, "4. Failures", "=" * 11, ""]
    if failures:
        out += ["The runs below failed. Their logs are under ``build/crossings``, one a crossing and bench.", ""]
        out += list_table(["crossing", "bench", "failure"], failures)
    else:
        out += ["No run failed."]
    out += ["", "=" * 21, "5. Rows not measured", "=" * 21, "",
            "The rows below are not measured at the crossings, each for the reason given.", ""]
    out += list_table(["row", "figure", "reason"],
                      ([row["name"], row["figure"], left_out_reason(row)] for row in left_out))
    return "\n".join(out) + "\n"


def left_out_reason(row):
    bench = row["figure"].split(".")[0]
    if row.get("stretch"):
        return "stretch row, gates nothing"
    if row["figure"] in LEFT_OUT:
        return LEFT_OUT[row["figure"]]
    if "samples" in row:
        return "mismatch samples, drawn at typical"
    if bench in LONG:
        return "long bench, left out of the crossings"
    return "no bench at the crossings"


# ==================================================================
# Main
# ==================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="Chain benches at the crossing corners.")
    parser.add_argument("-j", type=int, default=6, help="runs at once, one ngspice thread each")
    parser.add_argument("--corner", nargs="+", help="these crossings only")
    parser.add_argument("--bench", nargs="+", choices=BENCHES, help="these benches only")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--logs", action="store_true",
                        help="read the runs' logs in the build folder instead of running them")
    args = parser.parse_args(argv)

    corners, rows = read_config(CONFIG)
    crossings = [corner for corner in corners if corner["file"] == CONFIG]
    names = [corner["name"] for corner in crossings]
    for name in args.corner or []:
        if name not in names:
            parser.error(f"no crossing {name}; the crossings are {', '.join(names)}")
    chosen = args.corner or names
    benches = args.bench or BENCHES

    # the tree as the runs find it, before any of them starts
    source = revision()
    if not args.logs:
        (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
        (ROOT / BUILD / "revision").write_text(source + "\n")
    jobs = [(bench, corner) for corner in chosen for bench in benches]
    results = {}
    if args.logs:
        for bench, corner in jobs:
            found, failure = from_log(bench, corner)
            if found or failure:
                results[bench, corner] = (found, failure)
        source = logged_revision() or "unknown"
        jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        futures = {pool.submit(run, bench, corner, rows): (bench, corner) for bench, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, corner = futures[future]
            results[bench, corner] = future.result()
            failure = results[bench, corner][1]
            print(f"{corner} {bench}: {'failed, ' + failure if failure else 'done'}", flush=True)

    invocation = "python3 tools/crossings.py " + shlex.join(argv) if argv else "python3 tools/crossings.py"
    text = datasheet(crossings, rows, benches, results, invocation.strip(), source, args.logs)
    (ROOT / args.output).write_text(text)
    print(f"wrote {args.output}")
    return 1 if any(failure for _, failure in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
