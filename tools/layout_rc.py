# ------------------------------------------------------------------
# layout_rc.py   OTA currents with and without wiring resistance
# ------------------------------------------------------------------

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = "signoff/binquad.toml"
WORK = os.path.join(ROOT, "build", "layout_rc")
LIMIT = 2.0

# device groups of the extracted OTA, found by kind, gate and drain
GROUPS = [
    ("tail",   "sg13_lv_pmos", "ibp",     ("tail",)),
    ("sink_p", "sg13_lv_nmos", "ibn",     ("fold_p",)),
    ("sink_n", "sg13_lv_nmos", "ibn",     ("fold_n",)),
    ("out_pp", "sg13_lv_pmos", "drive_p", ("outp",)),
    ("out_pn", "sg13_lv_pmos", "drive_n", ("outn",)),
    ("out_np", "sg13_lv_nmos", "qfg_p",   ("outp",)),
    ("out_nn", "sg13_lv_nmos", "qfg_n",   ("outn",)),
]
STAGES = ["xdut.xtia.xota", "xdut.xbiquad.xota"]


def variant(name, parasitics):
    """A copy of the chain's configuration with Magic's own extraction of the OTA.

    The chain's configuration simulates the extraction with its parallel
    fingers merged, whose devices these groups cannot sum finger by finger.
    """
    text = open(os.path.join(ROOT, CONFIG)).read()
    merged = re.search(r'^extracted += "build/extracted/ota_fingers.spice"\n', text, re.M)
    if not merged:
        sys.exit("layout_rc: no merged OTA extraction in %s" % CONFIG)
    own = 'parasitics = "%s"\n' % parasitics if parasitics else ""
    text = text[:merged.start()] + own + text[merged.end():]
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join("build", "layout_rc", name + ".toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(text)
    return path


def run_op(config):
    name = os.path.splitext(os.path.basename(config))[0]
    result = subprocess.run(["signoff", "sim", config, "op", "--corner", "typ", "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode != 0:
        sys.exit("layout_rc: op bench failed for %s\n%s" % (config, result.stderr))
    decks = glob.glob(os.path.join(ROOT, "build", "signoff", name + ".sim.op", "spec", "op", "typ", "run.sp"))
    if len(decks) != 1:
        sys.exit("layout_rc: no op deck of %s" % name)
    return decks[0]


def devices(folder):
    """Instance names of each group in the extracted OTA."""
    text = open(os.path.join(folder, "cells.spice")).read()
    body = re.search(r"^\.subckt ota .*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        sys.exit("layout_rc: no ota subcircuit in %s" % folder)
    found = {name: [] for name, _, _, _ in GROUPS}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source = (w.split("__")[0].lower() for w in words[1:4])
        kind = words[5].lower()
        for name, group_kind, group_gate, drains in GROUPS:
            # extraction may name either end of a finger its drain
            if kind == group_kind and gate == group_gate and (drain in drains or source in drains):
                found[name].append((words[0].lower(), kind))
    for name, items in found.items():
        if not items:
            sys.exit("layout_rc: no %s devices in the extracted OTA" % name)
    return found


def currents(deck):
    folder = os.path.dirname(os.path.abspath(deck))
    groups = devices(folder)
    text = open(deck).read()
    saves, sums = [], []
    for stage in STAGES:
        short = stage.split(".")[1]
        for name, items in groups.items():
            terms = ["abs(@n.%s.%s.n%s[ids])" % (stage, device, kind) for device, kind in items]
            saves += ["@n.%s.%s.n%s[ids]" % (stage, device, kind) for device, kind in items]
            sums.append("let %s_%s = 1e6 * (%s)" % (short, name, " + ".join(terms)))
    names = ["%s_%s" % (stage.split(".")[1], name) for stage in STAGES for name in groups]
    extra_save = "".join("save %s\n" % s for s in saves)
    extra_print = "".join(line + "\n" for line in sums)
    extra_print += "".join("let %s_end = %s[length(%s) - 1]\n" % (n, n, n) for n in names)
    extra_print += "print " + " ".join(n + "_end" for n in names) + "\n"
    if "save all\n" not in text or "\n.endc" not in text:
        sys.exit("layout_rc: the op deck has changed shape")
    text = text.replace("save all\n", "save all\n" + extra_save, 1)
    text = text.replace("\n.endc", "\n" + extra_print + ".endc", 1)
    rerun = os.path.join(folder, "currents.sp")
    with open(rerun, "w") as handle:
        handle.write(text)
    # signoff's own start-up file holds the models and the transient operating point
    init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "spice")
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        sys.exit("layout_rc: no start-up file in %s" % init)
    env = dict(os.environ, SPICE_USERINIT_DIR=init, ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", os.path.abspath(rerun)], cwd=folder, capture_output=True, text=True, env=env)
    values = dict(re.findall(r"^(\w+)_end\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    if result.returncode != 0 or len(values) != len(names):
        sys.exit("layout_rc: ngspice failed in %s\n%s" % (folder, result.stdout[-2000:] + result.stderr[-2000:]))
    return {name: float(value) for name, value in values.items()}


def main():
    plain = currents(run_op(variant("binquad_c", "")))
    resistive = currents(run_op(variant("binquad_rc", "rc")))
    worst = 0.0
    print("%-20s %10s %10s %8s" % ("current (uA)", "C only", "RC", "change"))
    for name in plain:
        change = 100.0 * (resistive[name] - plain[name]) / plain[name]
        worst = max(worst, abs(change))
        print("%-20s %10.2f %10.2f %7.2f%%" % (name, plain[name], resistive[name], change))
    print("largest change %.2f %% (limit %.1f %%)" % (worst, LIMIT))
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
