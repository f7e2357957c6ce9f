# ------------------------------------------------------------------
# test_sweeps.py   blocker response, sweeps and their record
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

from binquad import blocks, read_raw, write_raw
from binquad.figures import BLOCKER_LEVELS, INTERCEPT_F1, level_name, sweep_figures
from binquad.model import (BLOCKER_F, F1, F2, Admittance, Amplifier, Blocker, Chain, Cubic,
                           feedback_admittance, products, under_blocker)
from binquad.spice import BenchError
from conftest import REPO, uneven_time
from test_model import ideal_blocks

sys.path.insert(0, os.path.join(REPO, "tools"))

import sweeps  # noqa: E402


# ==================================================================
# Blocker response of a block
# ==================================================================

def test_under_blocker_scales_with_the_square_of_the_level():
    measured = Blocker(level=0.2, change=-0.01 + 0j, cubic=Cubic(low=3 + 0j, high=5 + 0j))
    factor, cubic = under_blocker(measured, Cubic(low=1 + 0j, high=1 + 0j), 0.1)
    assert factor == pytest.approx(1 - 0.0025)
    assert cubic.low == pytest.approx(1.5)
    assert cubic.high == pytest.approx(2.0)


def test_no_blocker_leaves_the_block_alone():
    plain = Cubic(low=1 + 0j, high=2 + 0j)
    assert under_blocker(None, plain, 0.3) == (1.0, plain)


def gm_bench_record(path, k, blocker=0.0, change=0.0, stop=10e-6):
    """TIA outputs and probed Gm current of a TIA whose error is k v_t^3 in band.

    The amplifier is ideal and the node unloaded, so the error reaches the
    output unchanged and the tones follow the feedback network alone.
    """
    found = ideal_blocks()
    low, high = products()
    frequencies = np.array([F1, F2, low, high, BLOCKER_F])
    current = np.array([-1e-4, -1e-4j, 0, 0, -1e-4 * blocker / 0.1])
    transimpedance = -1 / feedback_admittance(found.elements, "narrow", frequencies)
    out = transimpedance * current
    out[:2] *= 1 + change
    out[2] = 0.75 * k * out[0] ** 2 * np.conj(out[1])
    out[3] = 0.75 * k * out[1] ** 2 * np.conj(out[0])
    time = uneven_time(stop, 1e-9, 2e-9)

    def wave(phasors):
        return sum((value * np.exp(2j * math.pi * frequency * time)).real
                   for value, frequency in zip(phasors, frequencies))

    write_raw(path, ["time", "v(tp)", "v(tn)", "i(vprobe_p)", "i(vprobe_n)"],
              {"time": time, "v(tp)": 0.6 + wave(out) / 2, "v(tn)": 0.6 - wave(out) / 2,
               "i(vprobe_p)": wave(current) / 2, "i(vprobe_n)": -wave(current) / 2})
    return read_raw(path)[0], found


def tia_blocker_of(tmp_path, **blocked):
    plain, found = gm_bench_record(tmp_path / "plain.raw", -0.01)
    record, _ = gm_bench_record(tmp_path / "blocked.raw", **blocked)
    amplifier = Amplifier(a0=1e12, gbw=1e18)
    return blocks.tia_blocker(plain, record, found.elements, amplifier, Admittance(g=0.0, c=0.0))


def test_tia_blocker_recovers_the_error_cubic(tmp_path):
    found = tia_blocker_of(tmp_path, k=-0.05, blocker=0.2)
    assert found.cubic.low.real == pytest.approx(-0.05, rel=0.02)
    assert found.cubic.high.real == pytest.approx(-0.05, rel=0.02)
    assert abs(found.change) < 1e-3


def test_tia_blocker_finds_the_tones_change(tmp_path):
    found = tia_blocker_of(tmp_path, k=-0.01, blocker=0.2, change=-0.02)
    assert found.change.real == pytest.approx(-0.02, abs=1e-3)
    assert found.level > 0


def test_tia_blocker_without_the_current_fails(tmp_path):
    plain, found = gm_bench_record(tmp_path / "plain.raw", -0.01)
    path = tmp_path / "blocked.raw"
    time = uneven_time(10e-6)
    write_raw(path, ["time", "v(tp)", "v(tn)"],
              {"time": time, "v(tp)": np.sin(time * 1e6), "v(tn)": np.cos(time * 1e6)})
    with pytest.raises(BenchError):
        blocks.tia_blocker(plain, read_raw(path)[0], found.elements, Amplifier(a0=1e12, gbw=1e18),
                           Admittance(g=0.0, c=0.0))


def test_unknown_block_bench_part_fails():
    with pytest.raises(BenchError):
        blocks.measure(None, ("noise", "sweep"))


# ==================================================================
# Sweeps of the model
# ==================================================================

def weak_blocks():
    """Ideal blocks with small cubics, so that every product is finite."""
    found = ideal_blocks()
    found.tia.output_range, found.biquad.output_range = 1.2, 1.2
    weak = Cubic(low=-1e-4 + 0j, high=-1e-4 + 0j)
    found.gm.cubic = {"inband": weak, "oob": weak}
    for stage in (found.tia, found.biquad):
        stage.cubic = {mode: weak for mode in blocks.MODES}
    return found


def linear_chain():
    return Chain(weak_blocks(), "narrow")


def test_linear_chain_loses_no_gain_to_a_blocker():
    rows = linear_chain().blocker_sweep([-30, -10])
    assert [row["gain_change_db"] for row in rows] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_blocker_clip_leaves_the_tones_room():
    chain = linear_chain()
    level = chain.blocker_clip()
    gains = chain.stage_gains(np.array([F1, F2, BLOCKER_F]))
    tones = np.abs(gains["tia"][:2]) * 0.3 / np.abs(chain.transfer(np.array([F1, F2])))
    room = 1.2 - tones.sum()
    assert level == pytest.approx(20 * math.log10(room / abs(gains["tia"][2])), abs=0.01)
    rows = chain.blocker_sweep([level - 1, level + 1])
    assert [row["clipped"] for row in rows] == [False, True]


def test_gm_blocker_change_reaches_the_output():
    found = weak_blocks()
    found.gm.blocker = Blocker(level=0.1, change=-0.1 + 0j, cubic=found.gm.cubic["inband"])
    (row,) = Chain(found, "narrow").blocker_sweep([-20])
    assert row["gain_change_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-6)


def test_sweep_figures_name_every_point():
    figures = sweep_figures(linear_chain())
    found_rows = sweeps.sweeps(figures)
    assert len(found_rows["blocker"]) == len(BLOCKER_LEVELS)
    assert len(found_rows["intercept"]) == len(INTERCEPT_F1)
    assert all(math.isfinite(row["iip3"]) for row in found_rows["intercept"])


def test_level_names():
    assert level_name(-30) == "m30"
    assert level_name(5) == "5"


# ==================================================================
# Record of the runs
# ==================================================================

def test_figures_of_a_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("gain_narrow_db = 19.9500\nsweep_blocker_clip_dbvp = -8.5000\n")
    assert sweeps.read_figures(path) == {"gain_narrow_db": 19.95, "sweep_blocker_clip_dbvp": -8.5}


def test_missing_log_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.read_figures(tmp_path / "command.log")


@pytest.mark.parametrize("text", ["", "gain_narrow_db = 19.95\nTraceback (most recent call last)\n",
                                  "gain_narrow_db 19.95\n", "gain_narrow_db = 19.9.5\n"])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(sweeps.SweepError):
        sweeps.read_figures(path)


def test_missing_sweep_figure_fails():
    figures = sweep_figures(linear_chain())
    del figures[f"sweep_blocker_{level_name(BLOCKER_LEVELS[3])}_im3_dbc"]
    with pytest.raises(sweeps.SweepError):
        sweeps.sweeps(figures)


def test_record_marks_levels_past_the_clip():
    rows = sweeps.sweeps(sweep_figures(linear_chain()))
    text = sweeps.record({corner: rows for corner in sweeps.CORNERS}, "a test")
    clip = rows["clip"]
    beyond = [level for level in BLOCKER_LEVELS if level > clip]
    assert beyond and f"   * - {beyond[0]}\n     - 0.000 *" in text
    assert "Do not edit by hand" in text


# ==================================================================
# Gm cell placed for the noise level run
# ==================================================================

def test_gm_devices_take_their_side_bias():
    sides = {"p": ("gate_np", "gate_pp"), "n": ("gate_nn", "gate_pn")}
    lines = {line.split()[0]: line.split() for line in blocks.gm_placed(sides)}
    assert lines["xrnp"][1:3] == ["gm_gate_np", "vbn_p"]
    assert lines["xrpn"][1:3] == ["gm_gate_pn", "vbp_n"]
    assert lines["xspp_p"][3:5] == ["vbp_p", "vbp_p"]
    assert lines["xmnp"][1:5] == ["vgp", "gm_gate_np", "0", "0"]
    assert not any(node in ("vbn", "vbp") for words in lines.values() for node in words[1:5])
