# ------------------------------------------------------------------
# test_intercept.py   out-of-band IIP3 on a known cubic
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from binquad import MeasureError, write_raw
from binquad.measure import cubic_intercept, intercept
from conftest import parse_figure, uneven_time

F1, F2 = 20e6, 38e6
PRODUCT = 2 * F1 - F2
A3 = -0.5
# the cubic's intercept, sqrt(4 / (3 |a3|)) peak
EXPECTED = 20 * math.log10(math.sqrt(4 / (3 * abs(A3))))
GAIN_PRODUCT = 8.5 * np.exp(-0.7j)
LOW, HIGH = 0.0316, 0.0632


def record(a1, a2, growth=3):
    """Filter input pins and output: the cubic acts at the input and the
    product reaches the output through the gain at 2 MHz, while the tones
    are nearly filtered away. A growth other than 3 gives a product that
    grows by that many dB for each dB of input, equal to the cubic's at
    -30 dBVp."""
    time = uneven_time(8e-6, 0.2e-9, 0.5e-9)
    phase1, phase2 = 2 * np.pi * F1 * time, 2 * np.pi * F2 * time + 0.5
    inp = a1 * np.cos(phase1) + a2 * np.cos(phase2)
    scale = (LOW / np.cbrt(a1 * a1 * a2)) ** (3 - growth)
    product = scale * 0.75 * A3 * a1 * a1 * a2 * np.cos(2 * phase1 - phase2 + np.angle(GAIN_PRODUCT))
    out = (abs(GAIN_PRODUCT) * product
           + 0.01 * a1 * np.cos(phase1 + 1) + 0.002 * a2 * np.cos(phase2 + 2))
    return time, inp, out


@pytest.mark.parametrize("a1, a2", [(0.0316, 0.0316), (0.0316, 0.02), (0.02, 0.0316)])
def test_known_intercept(a1, a2):
    time, inp, out = record(a1, a2)
    figure, detail = intercept(time, out, inp, F1, F2, abs(GAIN_PRODUCT), 4e-6)
    assert figure == pytest.approx(EXPECTED, abs=0.1)
    if a1 == a2:
        p_in = detail["input_tone1_dbvp"]
        assert detail["input_tone2_dbvp"] == pytest.approx(p_in, abs=1e-3)
        assert figure == pytest.approx(p_in + (p_in - detail["product_in_dbvp"]) / 2, abs=1e-3)


def measured(a1, a2, growth=3):
    time, inp, out = record(a1, a2, growth)
    return time, out, inp


@pytest.mark.parametrize("a1, a2", [(LOW, LOW), (LOW, 0.02), (0.02, LOW)])
def test_two_levels_of_a_cubic_agree(a1, a2):
    records = [measured(a1, a2), measured(2 * a1, 2 * a2)]
    figure, detail = cubic_intercept(records, F1, F2, abs(GAIN_PRODUCT), 4e-6)
    assert figure == pytest.approx(EXPECTED, abs=0.2)
    assert detail["spread_db"] < 0.1


@pytest.mark.parametrize("order", [1, -1])
def test_the_lower_intercept_is_the_figure_in_either_order(order):
    # a product growing 2.8 dB for each dB leaves intercepts 0.6 dB apart
    records = [measured(LOW, LOW, 2.8), measured(HIGH, HIGH, 2.8)][::order]
    figure, detail = cubic_intercept(records, F1, F2, abs(GAIN_PRODUCT), 4e-6)
    low, high = detail["intercepts_dbvp"]
    assert high - low == pytest.approx(0.6, abs=0.05)
    assert figure == pytest.approx(low, abs=1e-9)
    assert figure == pytest.approx(EXPECTED, abs=0.1)


@pytest.mark.parametrize("growth", [2, 4])
def test_product_off_the_cubic_slope_fails(growth):
    records = [measured(LOW, LOW, growth), measured(HIGH, HIGH, growth)]
    with pytest.raises(MeasureError, match="does not follow a cubic"):
        cubic_intercept(records, F1, F2, abs(GAIN_PRODUCT), 4e-6)


def test_levels_too_close_fail():
    records = [measured(LOW, LOW), measured(1.2 * LOW, 1.2 * LOW)]
    with pytest.raises(MeasureError, match="less than 3 dB apart"):
        cubic_intercept(records, F1, F2, abs(GAIN_PRODUCT), 4e-6)


def test_one_level_fails():
    with pytest.raises(MeasureError, match="two input levels"):
        cubic_intercept([measured(LOW, LOW)], F1, F2, abs(GAIN_PRODUCT), 4e-6)


# command line

def write_tran(path, time, inp, out):
    write_raw(path, ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"],
              {"time": time, "v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2,
               "v(inp)": 0.6 + inp / 2, "v(inn)": 0.6 - inp / 2})


def write_ac(path):
    frequency = np.array([PRODUCT])
    # the ac source is split half and half, as in the bench
    write_raw(path, ["frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)"],
              {"frequency": frequency, "v(outp)": GAIN_PRODUCT * 0.45 + 0 * frequency,
               "v(outn)": -GAIN_PRODUCT * 0.45 + 0 * frequency,
               "v(inp)": 0.45 + 0j * frequency, "v(inn)": -0.45 + 0j * frequency},
              plotname="AC Analysis")


def run_oob(cli, tmp_path, growth=3, cut=None, levels=(LOW, HIGH)):
    paths = []
    for number, level in enumerate(levels):
        path = tmp_path / f"oob_{number}.raw"
        write_tran(path, *record(level, level, growth))
        paths.append(str(path))
    if cut is not None:
        content = open(paths[cut], "rb").read()
        open(paths[cut], "wb").write(content[: len(content) * 2 // 3])
    write_ac(tmp_path / "oob_ac.raw")
    return cli("oob", "--raw", *paths, "--ac", str(tmp_path / "oob_ac.raw"),
               "--out", "v(outp),v(outn)", "--in", "v(inp),v(inn)", "--f1", "20e6", "--f2", "38e6",
               "--window", "4e-6", "--name", "iip3_dbvp")


def test_cli_reads_the_gain_from_the_ac_raw(tmp_path, cli):
    result = run_oob(cli, tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figure(result.stdout, "iip3_dbvp") == pytest.approx(EXPECTED, abs=0.1)


def test_cli_fails_off_the_cubic_slope(tmp_path, cli):
    result = run_oob(cli, tmp_path, growth=2)
    assert result.returncode != 0 and result.stdout == ""
    assert "does not follow a cubic" in result.stderr


def test_cli_fails_on_one_level(tmp_path, cli):
    result = run_oob(cli, tmp_path, levels=(LOW,))
    assert result.returncode != 0 and result.stdout == ""
    assert "two input levels" in result.stderr


@pytest.mark.parametrize("cut", [0, 1])
def test_cli_fails_on_a_truncated_record(tmp_path, cli, cut):
    result = run_oob(cli, tmp_path, cut=cut)
    assert result.returncode != 0 and result.stdout == ""
    assert "truncated" in result.stderr


def test_cli_fails_on_a_missing_record(tmp_path, cli):
    write_ac(tmp_path / "oob_ac.raw")
    path = tmp_path / "oob_0.raw"
    write_tran(path, *record(LOW, LOW))
    result = cli("oob", "--raw", str(path), str(tmp_path / "oob_1.raw"), "--ac", str(tmp_path / "oob_ac.raw"),
                 "--out", "v(outp),v(outn)", "--in", "v(inp),v(inn)", "--window", "4e-6")
    assert result.returncode != 0 and result.stdout == ""
    assert "cannot read" in result.stderr
