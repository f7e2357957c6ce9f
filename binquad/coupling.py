# ------------------------------------------------------------------
# coupling.py   coupling imbalance between partner nets of a netlist
# ------------------------------------------------------------------

import argparse
import re
import sys

# partner nets of the OTA, left net first
PAIRS = [("drive_p", "drive_n"), ("fold_p", "fold_n"), ("qfg_p", "qfg_n"),
         ("miller_p", "miller_n"), ("outp", "outn"), ("senp", "senn"), ("inp", "inn")]

# the other nets that come in pairs, so that drive_p to top_p is compared with drive_n to top_n
MIRRORS = PAIRS + [("top_p", "top_n"), ("tr_tail_a", "tr_tail_b")]

FLOOR = 0.5e-15
SHARE = 0.10

VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class CouplingError(Exception):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise CouplingError("not a capacitance: %r" % text)
    unit = match.group(2).lower()
    if unit.endswith("f") and len(unit) == 2:
        unit = unit[0]
    if unit not in SCALE:
        raise CouplingError("unknown unit in %r" % text)
    return float(match.group(1)) * SCALE[unit]


def base(net):
    # resistance extraction splits a net into NET__N pieces
    return net.split("__")[0].lower()


def capacitances(text, cell):
    """Capacitance between each pair of nets of one subcircuit, in F."""
    caps, inside, found = {}, False, False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise CouplingError("short capacitor card: %r" % line)
        a, b = sorted((base(words[1]), base(words[2])))
        if a == b:
            continue
        caps[(a, b)] = caps.get((a, b), 0.0) + value(words[3])
    if not found:
        raise CouplingError("no subcircuit %s" % cell)
    if inside:
        raise CouplingError("subcircuit %s has no .ends" % cell)
    if not caps:
        raise CouplingError("subcircuit %s holds no capacitors" % cell)
    return caps


def mirror(net):
    for left, right in MIRRORS:
        if net == left:
            return right
        if net == right:
            return left
    return net


def imbalance(caps, pairs=PAIRS):
    """Worst coupling imbalance of the pairs, as a fraction of its allowance.

    Each left net's coupling to a third net is compared with its partner's
    coupling to the mirror of that net. The allowance is 10 % of the larger
    value or 0.5 fF, whichever is larger.
    """
    nets = {n for key in caps for n in key}
    worst = (0.0, None)
    for left, right in pairs:
        if left not in nets or right not in nets:
            raise CouplingError("no coupling of %s or %s in the netlist" % (left, right))
        others = {n for key in caps for n in key if left in key or right in key}
        for other in sorted(others - {left, right}):
            a = caps.get(tuple(sorted((left, other))), 0.0)
            b = caps.get(tuple(sorted((right, mirror(other)))), 0.0)
            allowance = max(FLOOR, SHARE * max(a, b))
            ratio = abs(a - b) / allowance
            if ratio > worst[0]:
                worst = (ratio, (left, right, other, mirror(other), a, b))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling imbalance between partner nets")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="ota")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            caps = capacitances(handle.read(), args.cell.lower())
        ratio, detail = imbalance(caps)
    except (OSError, CouplingError) as error:
        print("coupling: %s" % error, file=sys.stderr)
        return 1
    if detail:
        left, right, other, twin, a, b = detail
        print("worst pair: %s to %s %.3f fF, %s to %s %.3f fF"
              % (left, other, a * 1e15, right, twin, b * 1e15))
    print("coupling_imbalance = %.4f" % ratio)
    return 0


if __name__ == "__main__":
    sys.exit(main())
