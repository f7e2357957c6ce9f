# ------------------------------------------------------------------
# test_stability_netlist.py   stability bench copy against the top cell
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from conftest import REPO

TOP = Path(REPO) / "cells" / "binquad.spice"
BENCH = Path(REPO) / "benches" / "stability.sp"

# nodes before the value or cell, by element letter; x counts its own
NODES = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "q": 3, "m": 4}

# the top cell's ground port is node 0 in a bench
BENCH_NET = {"vss": "0"}


# reading cards

def cards(text, title=False):
    """Element and dot cards, continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for number, raw in enumerate(text.splitlines()):
        if title and number == 0:
            continue
        line = re.split(r"\s[$;]", " " + raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    """(name, nets, what) of one element card; what is its cell and parameters, or its value."""
    tokens = line.split()
    name = tokens[0]
    if name[0] == "x":
        plain = [token for token in tokens[1:] if "=" not in token]
        params = sorted(token for token in tokens[1:] if "=" in token)
        return name, plain[:-1], (plain[-1], *params)
    if name[0] not in NODES:
        raise ValueError(f"cannot read element {line!r}")
    count = NODES[name[0]]
    return name, tokens[1:count + 1], tuple(tokens[count + 1:])


def top_cell(text, cell):
    """Ports and elements of one subcircuit."""
    ports, elements, inside = None, {}, False
    for line in cards(text):
        words = line.split()
        if words[0] == ".subckt" and words[1] == cell:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0] == ".ends" and inside:
            break
        elif inside and not line.startswith("."):
            name, nets, what = element(line)
            elements[name] = (nets, what)
    if ports is None:
        raise ValueError(f"no subcircuit {cell}")
    return ports, elements


def bench_level(text):
    """Elements of a deck outside every subcircuit."""
    elements, depth = {}, 0
    for line in cards(text, title=True):
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
        elif depth == 0 and not line.startswith("."):
            name, nets, what = element(line)
            elements[name] = (nets, what)
    return elements


def is_probe(nets, what):
    """A zero-volt source between two signal nets, which splits one net of the top."""
    value = what[1] if what[:1] == ("dc",) and len(what) > 1 else (what[0] if what else "")
    return "0" not in nets and re.fullmatch(r"0+(\.0*)?", value) is not None


# comparing

def drift(top_text, bench_text, cell):
    """Every difference between the top cell and the bench's copy of it, as sentences."""
    ports, top = top_cell(top_text, cell)
    bench = bench_level(bench_text)

    # nets that a probe split are one net again
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for name, (nets, what) in bench.items():
        if name[0] == "v" and is_probe(nets, what):
            parent[find(nets[0])] = find(nets[1])

    complaints, groups = [], {}
    for name, (nets, what) in top.items():
        if name not in bench:
            complaints.append(f"{name} of the top cell is not in the bench")
            continue
        bench_nets, bench_what = bench[name]
        if bench_what != what:
            complaints.append(f"{name} is {' '.join(bench_what)} in the bench, {' '.join(what)} in the top cell")
        if len(bench_nets) != len(nets):
            complaints.append(f"{name} has {len(bench_nets)} nets in the bench, {len(nets)} in the top cell")
            continue
        for net, bench_net in zip(nets, bench_nets):
            groups.setdefault(net, set()).add(find(bench_net))

    owners = {}
    for net, found in groups.items():
        if len(found) > 1:
            complaints.append(f"top net {net} is split in the bench over {', '.join(sorted(found))}")
        for group in found:
            owners.setdefault(group, set()).add(net)
    for group, nets in owners.items():
        if len(nets) > 1:
            complaints.append(f"bench net {group} joins top nets {', '.join(sorted(nets))}")
    for port in ports:
        expected = find(BENCH_NET.get(port, port))
        if port in groups and groups[port] != {expected}:
            complaints.append(f"port {port} is not on bench net {BENCH_NET.get(port, port)}")
    return complaints


def read_both():
    return TOP.read_text(), BENCH.read_text(), TOP.stem


def test_bench_copy_matches_the_top_cell():
    top_text, bench_text, cell = read_both()
    assert drift(top_text, bench_text, cell) == []


# drifted copies

def shared_instances(top_text, bench_text, cell):
    _, top = top_cell(top_text, cell)
    bench = bench_level(bench_text)
    return [name for name in top if name in bench], bench


def replace_card(text, name, new):
    pattern = re.compile(rf"^{re.escape(name)}\s.*$", re.IGNORECASE | re.MULTILINE)
    assert len(pattern.findall(text)) == 1, name
    return pattern.sub(new, text)


def test_swapped_nets_fail():
    top_text, bench_text, cell = read_both()
    names, bench = shared_instances(top_text, bench_text, cell)
    name = next(n for n in names if n[0] == "x" and bench[n][0][0] != bench[n][0][1])
    nets, what = bench[name]
    swapped = [nets[1], nets[0], *nets[2:]]
    drifted = replace_card(bench_text, name, " ".join([name, *swapped, *what]))
    assert any(name in line or "joins" in line or "split" in line
               for line in drift(top_text, drifted, cell))


def test_dropped_instance_fails():
    top_text, bench_text, cell = read_both()
    names, _ = shared_instances(top_text, bench_text, cell)
    for name in names:
        drifted = replace_card(bench_text, name, "")
        assert f"{name} of the top cell is not in the bench" in drift(top_text, drifted, cell)


def test_other_cell_or_value_fails():
    top_text, bench_text, cell = read_both()
    names, bench = shared_instances(top_text, bench_text, cell)
    for name in names:
        nets, what = bench[name]
        changed = (what[0] + "_old", *what[1:])
        drifted = replace_card(bench_text, name, " ".join([name, *nets, *changed]))
        assert any(line.startswith(f"{name} is ") for line in drift(top_text, drifted, cell))


def test_probe_across_two_top_nets_fails():
    top_text, bench_text, cell = read_both()
    names, bench = shared_instances(top_text, bench_text, cell)
    nets = next(bench[n][0] for n in names if n[0] == "x")
    first, second = [net for net in dict.fromkeys(nets) if net != "0"][:2]
    drifted = bench_text.replace("\n.control", f"\nvstray {first} {second} dc 0\n.control", 1)
    complaints = drift(top_text, drifted, cell)
    assert any("joins" in line for line in complaints), complaints


def test_unreadable_element_fails():
    top_text, bench_text, cell = read_both()
    with pytest.raises(ValueError, match="cannot read"):
        drift(top_text, bench_text.replace("\n.control", "\nkstray l1 l2 0.5\n.control", 1), cell)
