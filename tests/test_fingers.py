# ------------------------------------------------------------------
# test_fingers.py   parallel fingers merged from an extraction
# ------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import REPO
from binquad.fingers import FingerError, merge, number, parse_device

CASES = os.path.join(REPO, "tests", "cases")


def devices(name):
    with open(os.path.join(CASES, name)) as handle:
        lines = merge(handle.readlines())
    found = {}
    for line in lines:
        device = parse_device(line)
        if device:
            _, terminals, _, parameters = device
            found[tuple(terminals) + (parameters["l"],)] = {key: number(value) for key, value in parameters.items()
                                                            if key != "l" and key != "pre_layout"}
    return lines, found


def test_parallel_fingers_merge():
    lines, found = devices("fingers_known.spice")
    assert len(found) == 3
    # drain and source are named in sorted order, a before vss
    three = found[("a", "g", "vss", "vss", "1u")]
    assert three["m"] == 3
    assert three["ad"] * three["m"] == pytest.approx(3e-12)
    assert three["as"] * three["m"] == pytest.approx(5e-12)
    assert three["ps"] * three["m"] == pytest.approx(20e-6)


def test_other_length_and_gate_stay_apart():
    _, found = devices("fingers_known.spice")
    assert found[("b", "h", "vss", "vss", "1u")]["m"] == 1
    assert found[("b", "h", "vss", "vss", "0.5u")]["m"] == 1


def test_other_lines_kept():
    lines, _ = devices("fingers_known.spice")
    assert "X5 a b cap_cmim l=10u w=10u\n" in lines
    assert "C0 a vss 1.5f\n" in lines
    assert lines[-1].startswith(".ends")


def test_continuation_lines():
    _, found = devices("fingers_continued.spice")
    assert found[("a", "g", "vss", "vss", "1u")]["m"] == 2


def test_garbled_device_fails(tmp_path):
    with open(os.path.join(CASES, "fingers_garbled.spice")) as handle:
        with pytest.raises(FingerError):
            merge(handle.readlines())
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, "-m", "binquad.fingers", os.path.join(CASES, "fingers_garbled.spice"),
                             str(out)], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "binquad.fingers", str(tmp_path / "none.spice"),
                             str(tmp_path / "merged.spice")], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
