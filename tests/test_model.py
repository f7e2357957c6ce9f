# ------------------------------------------------------------------
# test_model.py   chain model against closed forms and bad input
# ------------------------------------------------------------------

import math

import numpy as np
import pytest

from binquad import blocks, read_raw, write_raw
from binquad.model import (F1, F2, Admittance, Amplifier, Blocks, Capacitor, Chain, Cubic,
                           Elements, GmCell, Stage, products)
from binquad.rawfile import RawFileError
from binquad.spice import BenchError, Corner, run_deck
from conftest import uneven_time


R_F, R_Q, C_F, C_1, C_2, GM = 2.2e3, 3.3e3, 18e-12, 36e-12, 4e-12, -4.5e-3


def ideal_blocks(a0=1e12, gbw=1e18):
    """Blocks with near-ideal amplifiers, unloaded nodes and switch-free banks."""
    nothing = Admittance(g=0.0, c=0.0)
    amplifier = {mode: Amplifier(a0=a0, gbw=gbw) for mode in blocks.MODES}
    zero = {mode: Cubic(low=0j, high=0j) for mode in blocks.MODES}
    elements = Elements(r_f=R_F, r_1=R_Q, r_2=R_Q, r_3=R_Q,
                        c_f={mode: Capacitor.ideal(C_F) for mode in blocks.MODES},
                        c_1={mode: Capacitor.ideal(C_1) for mode in blocks.MODES},
                        c_2={mode: Capacitor.ideal(C_2) for mode in blocks.MODES})
    gm = GmCell(gm=GM, output=nothing, cubic={"inband": Cubic(low=0j, high=0j),
                                              "oob": Cubic(low=0j, high=0j)},
                noise={}, ota_noise=0.0)
    tia = Stage(amplifier=amplifier, nodes={mode: nothing for mode in blocks.MODES}, cubic=zero)
    biquad = Stage(amplifier=dict(amplifier),
                   nodes={mode: {"x": nothing, "g": nothing} for mode in blocks.MODES},
                   cubic=dict(zero))
    return Blocks(corner="test", elements=elements, gm=gm, tia=tia, biquad=biquad)


def closed_form(frequency):
    """Gm R_f into the real pole, then the Rauch low-pass with R1 = R2 = R3."""
    s = 2j * math.pi * frequency
    real_pole = 1 / (R_F * C_F)
    omega0 = 1 / (R_Q * math.sqrt(C_1 * C_2))
    damping = 3 / (R_Q * C_1)
    biquad = -omega0 ** 2 / (s ** 2 + damping * s + omega0 ** 2)
    return -GM * R_F * real_pole / (s + real_pole) * -biquad


# ==================================================================
# Transfer
# ==================================================================

def test_transfer_matches_the_closed_form_pole_set():
    frequency = np.geomspace(10e3, 100e6, 200)
    model = Chain(ideal_blocks(), "narrow").transfer(frequency)
    expected = closed_form(frequency)
    assert np.allclose(model, expected, rtol=1e-6)


def test_corner_of_the_closed_form():
    chain = Chain(ideal_blocks(), "narrow")
    frequency = chain.corner()
    gain = abs(closed_form(np.array([frequency]))[0]) / abs(closed_form(np.array([100e3]))[0])
    assert 20 * math.log10(gain) == pytest.approx(-3.0103, abs=0.01)


def test_finite_gain_bandwidth_lowers_the_corner():
    ideal = Chain(ideal_blocks(), "narrow").corner()
    finite = Chain(ideal_blocks(a0=1000, gbw=300e6), "narrow").corner()
    assert 0.9 * ideal < finite < ideal


def test_rc_factor_moves_the_corner_inversely():
    chain = Chain(ideal_blocks(), "narrow")
    slow = Chain(ideal_blocks(), "narrow", 1.226)
    assert slow.corner() == pytest.approx(chain.corner() / 1.226, rel=1e-3)


# ==================================================================
# Third order
# ==================================================================

def synthetic_gm_record(path, g3, gm=GM, amplitude=0.015, f1=F1, f2=F2, stop=10e-6, step=1e-9):
    """Pins and output current of a cubic Gm cell, as the Gm bench writes them."""
    time = uneven_time(stop, step, 3 * step)
    pins = (amplitude * np.cos(2 * math.pi * f1 * time)
            + amplitude * np.cos(2 * math.pi * f2 * time + 0.4))
    current = gm * pins + g3 * pins * pins * pins
    half = current / 2
    write_raw(path, ["time", "v(inp)", "v(inn)", "v(vgp)", "v(vgn)", "i(vprobe_p)", "i(vprobe_n)"],
              {"time": time, "v(inp)": 0.6 + pins / 2, "v(inn)": 0.6 - pins / 2,
               "v(vgp)": np.full_like(time, 0.32), "v(vgn)": np.full_like(time, 0.32),
               "i(vprobe_p)": half, "i(vprobe_n)": -half})


@pytest.mark.parametrize("g3", [-0.05, 0.02])
def test_cubic_recovered_from_a_synthetic_sweep(tmp_path, g3):
    path = tmp_path / "gm_tones.raw"
    synthetic_gm_record(path, g3)
    cubic = blocks.gm_cubic(read_raw(path)[0], GM, Admittance(g=0.0, c=0.0))
    assert cubic.low.real == pytest.approx(g3, rel=0.01)
    assert cubic.high.real == pytest.approx(g3, rel=0.01)
    assert abs(cubic.low.imag) < 0.01 * abs(g3)


def test_cubic_recovered_out_of_band(tmp_path):
    path = tmp_path / "gm_oob.raw"
    synthetic_gm_record(path, -0.05, f1=blocks.OOB_F1, f2=blocks.OOB_F2, stop=2e-6, step=0.1e-9)
    cubic = blocks.gm_cubic(read_raw(path)[0], GM, Admittance(g=0.0, c=0.0), 1.0,
                            blocks.OOB_F1, blocks.OOB_F2, blocks.OOB_WINDOW)
    assert cubic.low.real == pytest.approx(-0.05, rel=0.01)


def test_model_im3_of_a_cubic_gm_alone():
    found = ideal_blocks()
    g3 = -0.05
    found.gm.cubic["inband"] = Cubic(low=g3 + 0j, high=g3 + 0j)
    figure, _ = Chain(found, "narrow").im3()
    tones = np.abs(closed_form(np.array([F1, F2])))
    v1, v2 = 0.3 / tones
    low, high = np.abs(closed_form(np.array(products())))
    expected = 0.75 * abs(g3) / abs(GM) * np.array([v1 ** 2 * v2 * low, v2 ** 2 * v1 * high])
    assert figure == pytest.approx(20 * math.log10(expected.max() / 0.3), abs=0.01)


# ==================================================================
# Bad bench output
# ==================================================================

def test_missing_block_output_fails(tmp_path):
    with pytest.raises(RawFileError):
        blocks.gm_cubic(read_raw(tmp_path / "gm_inband.raw")[0], GM, Admittance(g=0.0, c=0.0))


def test_garbled_block_output_fails(tmp_path):
    path = tmp_path / "gm_tones.raw"
    time = np.arange(11) * 1e-6
    write_raw(path, ["time", "v(inp)", "v(inn)"], {"time": time, "v(inp)": np.sin(time * 1e6),
                                                   "v(inn)": np.cos(time * 1e6)}, binary=False)
    # the time of point 5 loses its exponent's letter
    lines = path.read_text().split("\n")
    point = next(index for index, line in enumerate(lines) if line.startswith(" 5\t"))
    lines[point] = lines[point].replace("e-06", "x-06")
    path.write_text("\n".join(lines))
    with pytest.raises(RawFileError):
        read_raw(path)


def test_record_without_the_current_fails(tmp_path):
    path = tmp_path / "gm_tones.raw"
    time = uneven_time(10e-6)
    write_raw(path, ["time", "v(inp)", "v(inn)"],
              {"time": time, "v(inp)": np.sin(time * 1e6), "v(inn)": np.cos(time * 1e6)})
    with pytest.raises(BenchError):
        blocks.gm_cubic(read_raw(path)[0], GM, Admittance(g=0.0, c=0.0))


def test_short_record_fails(tmp_path):
    path = tmp_path / "gm_tones.raw"
    synthetic_gm_record(path, -0.05)
    plot = read_raw(path)[0]
    keep = plot.scale < 3e-6
    for name in plot.names:
        plot.vectors[name] = plot.vectors[name][keep]
    with pytest.raises(BenchError):
        blocks.gm_cubic(plot, GM, Admittance(g=0.0, c=0.0))


def test_noise_summaries_that_do_not_add_up_fail(tmp_path):
    # 40 nV/rtHz in all, but the only group gives 30
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum", "onoise_r.r1", "onoise_r.r1_thermal"],
              {"frequency": [1e6], "onoise_spectrum": [4e-8], "onoise_r.r1": [3e-8],
               "onoise_r.r1_thermal": [3e-8]}, plotname="Noise Spectral Density Curves", binary=False)
    plot = read_raw(path)[0]
    with pytest.raises(BenchError):
        blocks.noise_groups(plot, {"resistor": ["r1"]})


def test_deck_that_writes_nothing_fails(tmp_path):
    text = "\n".join(["divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 1k", ".control",
                      "op", ".endc", ".end", ""])
    with pytest.raises(RawFileError):
        run_deck(tmp_path, text, ["missing.raw"])


def test_deck_with_an_error_fails(tmp_path):
    text = "\n".join(["divider", "v1 a 0 1", "r1 a b 1k", "xr2 b 0 nosuchcell", ".control",
                      "op", "write out.raw v(b)", ".endc", ".end", ""])
    with pytest.raises(BenchError):
        run_deck(tmp_path, text, ["out.raw"])


def test_bench_outside_signoff_fails():
    with pytest.raises(BenchError):
        Corner.from_environment({})


# ==================================================================
# Output range
# ==================================================================

def ramp_record(path, limit):
    """A 1 MHz tone under a linear envelope through a tanh limiter."""
    time = uneven_time(21e-6, 1e-9, 3e-9)
    envelope = np.interp(time, [0, blocks.CLIP_RISE], [0, 1.0])
    gain = blocks.CLIP_TOP
    drive = gain * envelope * np.sin(2 * math.pi * F1 * time)
    out = limit * np.tanh(drive / limit) if limit else drive
    write_raw(path, ["time", "v(tp)", "v(tn)", "v(envelope)"],
              {"time": time, "v(tp)": 0.6 + out / 2, "v(tn)": 0.6 - out / 2,
               "v(envelope)": envelope})


def compression_point(limit, drop_db=1.0):
    """Fundamental out of limit tanh(A sin / limit) where it lies drop_db under A."""
    angle = np.linspace(0, 2 * math.pi, 4096, endpoint=False)

    def fundamental(amplitude):
        return 2 * np.mean(limit * np.tanh(amplitude * np.sin(angle) / limit) * np.sin(angle))

    low, high = 0.01 * limit, 10 * limit
    for _ in range(60):
        middle = (low + high) / 2
        if fundamental(middle) / middle > 10 ** (-drop_db / 20):
            low = middle
        else:
            high = middle
    return fundamental(low)


def test_output_range_of_a_limiter(tmp_path):
    path = tmp_path / "clip.raw"
    ramp_record(path, 1.2)
    found = blocks.output_range(read_raw(path)[0], "v(tp),v(tn)")
    assert found == pytest.approx(compression_point(1.2), rel=0.03)


def test_output_range_of_a_linear_stage_fails(tmp_path):
    path = tmp_path / "clip.raw"
    ramp_record(path, None)
    with pytest.raises(BenchError):
        blocks.output_range(read_raw(path)[0], "v(tp),v(tn)")


def test_clip_level_of_the_first_stage():
    found = ideal_blocks()
    found.tia.output_range, found.biquad.output_range = 1.2, 10.0
    level = Chain(found, "narrow").clip_level([F1, F2])
    transimpedance = np.abs(GM * R_F / (1 + 2j * math.pi * np.array([F1, F2]) * R_F * C_F))
    assert level == pytest.approx(20 * math.log10(1.2 / transimpedance.sum()), abs=0.01)
