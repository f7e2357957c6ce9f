# ------------------------------------------------------------------
# spice.py   cell instances, generated decks and ngspice runs
# ------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# A run that prints any of these has failed, whatever its exit status.
FAILURE = re.compile(r"error|abort|timestep too small|singular matrix|no such vector"
                     r"|not found|cannot|failed|unknown", re.IGNORECASE)

TIMEOUT_S = 1800


class BenchError(Exception):
    """A block bench that did not run in full, or whose output cannot be read."""


# ==================================================================
# Corner of the bench
# ==================================================================

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls, environ=os.environ):
        """The corner that signoff gives a command bench."""
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " not set")
        corner = cls(name=environ["SIGNOFF_CORNER"], vdd=float(environ["SIGNOFF_VDD"]),
                     header=Path(environ["SIGNOFF_HEADER"]),
                     netlist=Path(environ["SIGNOFF_NETLIST"]),
                     folder=Path(environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        return corner


# ==================================================================
# Cell instances
# ==================================================================

def logical_lines(text):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_lines(path, name):
    """The header and every line inside one subcircuit, in file order."""
    inside, body = False, []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return body
        if inside:
            body.append(line)
    raise BenchError(f"{path}: no subcircuit {name}")


def subckt_ports(path, name):
    return subckt_lines(path, name)[0].split()[2:]


def subckt_text(path, name):
    """One subcircuit from a cell file, without the file's .include lines."""
    text = Path(path).read_text()
    start = re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.MULTILINE | re.IGNORECASE)
    end = re.search(r"^\.ends\b.*$", text[start.end():] if start else "", re.MULTILINE | re.IGNORECASE)
    if not start or not end:
        raise BenchError(f"{path}: no subcircuit {name}")
    return text[start.start():start.end() + end.end()] + "\n"


def instances(path, name):
    """{instance name: [name, nodes..., model, parameters...]} of one subcircuit."""
    found = {}
    for line in subckt_lines(path, name):
        words = line.split()
        if words[0].startswith("."):
            continue
        found[words[0]] = words
    return found


def node_count(words):
    """Number of nodes on an instance line."""
    if words[0][0].lower() == "x":
        last = max(index for index, word in enumerate(words) if "=" not in word)
        return last - 1
    return 2


def place(words, rename=None, ground="vss"):
    """An instance line with its nodes renamed and ground on node 0."""
    rename = dict(rename or {})
    rename.setdefault(ground, "0")
    count = node_count(words)
    nodes = [rename.get(node, node) for node in words[1:1 + count]]
    return " ".join([words[0], *nodes, *words[1 + count:]])


def top_instance(name, rename=None):
    return place(instances(CELLS / "binquad.spice", "binquad")[name], rename)


def wire_loads(nodes):
    """The top cell's wire load capacitors whose nets a bench holds."""
    lines = []
    for name, words in instances(CELLS / "binquad.spice", "binquad").items():
        if name.startswith("cw_") and words[1] in nodes:
            lines.append(place(words))
    return lines


# ==================================================================
# Decks
# ==================================================================

def deck_text(title, corner, body, control, nodesets=()):
    """A deck that loads the corner's models and cells, then the stages."""
    lines = [f"Binquad {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {CELLS / 'tia.spice'}",
             f".include {CELLS / 'biquad.spice'}",
             "",
             *body,
             "",
             *nodesets,
             "",
             ".control",
             "set num_threads=1",
             *control,
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


# later analyses start from the start-up operating point, kept as nodesets
KEEP_OP = ["op",
           "wrnodev keep_op.ic",
           "shell sh $ROOT/benches/keep_op.sh",
           "source keep_op.cir"]


def run_deck(folder, text, outputs, minutes=30):
    """Write run.sp in folder, run it, and read the raw files it must leave.

    The deck is named run.sp because benches/keep_op.sh copies it by that name.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, ROOT=str(ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{folder}: ngspice timed out after {minutes} minutes") from None
    except OSError as error:
        raise BenchError(f"{folder}: cannot start ngspice ({error.strerror})") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with status {done.returncode}"
                         f" ({last_line(log)})")
    trouble = [line for line in log.splitlines() if FAILURE.search(line)]
    if trouble:
        raise BenchError(f"{folder}/run.log: {trouble[0].strip()}")
    return {name: read_raw(folder / name) for name in outputs}


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"
