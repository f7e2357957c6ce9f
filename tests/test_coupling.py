# ------------------------------------------------------------------
# test_coupling.py   coupling imbalance read from netlists
# ------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import REPO
from binquad.coupling import CouplingError, capacitances, imbalance

CASES = os.path.join(REPO, "tests", "cases")


def worst(name):
    with open(os.path.join(CASES, name)) as handle:
        return imbalance(capacitances(handle.read(), "ota"))


def run(name):
    return subprocess.run([sys.executable, "-m", "binquad.coupling", os.path.join(CASES, name)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


def test_known_worst():
    # fold 20 fF against 16 fF is 4 fF over a 2 fF allowance; qfg 0.3 fF over 0.5 fF is less
    ratio, detail = worst("coupling_known.spice")
    assert ratio == pytest.approx(2.0, rel=1e-6)
    assert detail[:3] == ("fold_p", "fold_n", "tail")


def test_both_orders():
    assert worst("coupling_swapped.spice")[0] == pytest.approx(worst("coupling_known.spice")[0])


def test_mirrored_third_net():
    # drive_p to top_n is compared with drive_n to top_p, which is absent
    ratio, detail = worst("coupling_mirror.spice")
    assert ratio == pytest.approx(9.0 / 0.9, rel=1e-6)
    assert detail[2:4] == ("top_n", "top_p")


def test_command_prints_figure():
    result = run("coupling_known.spice")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "coupling_imbalance = 2.0000"


@pytest.mark.parametrize("name", ["coupling_garbled.spice", "coupling_truncated.spice",
                                  "coupling_missing_pair.spice", "no_such_netlist.spice"])
def test_bad_input_fails(name):
    result = run(name)
    assert result.returncode != 0
    assert "coupling_imbalance" not in result.stdout


def test_other_cell_fails():
    with pytest.raises(CouplingError):
        capacitances(open(os.path.join(CASES, "coupling_known.spice")).read(), "bias")
