# ------------------------------------------------------------------
# figures.py   model and agreement command benches
# ------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

from . import blocks
from .blocks import OOB_F1, OOB_F2, OOB_TONE
from .measure import im3
from .model import BLOCKER_F, F1, F2, TONE_PEAK, WINDOW, Chain, db
from .rawfile import RawFileError
from .spice import CELLS, ROOT, BenchError, Corner, run_deck, subckt_text
from .tones import MeasureError

# RC products at the extremes of the passives, against their typical value
RC_SLOW, RC_FAST = 1.226, 0.801

# SFDR bandwidth
SFDR_BANDWIDTH = 100e3

# sweeps, narrow: blocker levels beside full-scale tones, and the out-of-band
# tones' lower frequency with the product held at 2 MHz
BLOCKER_LEVELS = range(-30, -4)
INTERCEPT_F1 = [frequency * 1e6 for frequency in range(12, 41, 2)]
INTERCEPT_SPACING = 2e6

# The agreement's blocker point lies this far under the level at which the
# model's first stage clips beside full-scale tones.
BLOCKER_BACKOFF_DB = 3.0


# ==================================================================
# Model figures
# ==================================================================

def model_figures(found):
    """Every printed figure of the model at one corner, in print order."""
    narrow, wide = Chain(found, "narrow"), Chain(found, "wide")
    figures = {}

    # passband and corners
    for name, chain in (("narrow", narrow), ("wide", wide)):
        figures[f"gain_{name}_db"] = db(abs(chain.transfer(np.array([100e3]))[0]))
    figures["f3db_narrow_mhz"] = narrow.corner() / 1e6
    figures["f3db_wide_mhz"] = wide.corner() / 1e6
    figures["ratio"] = figures["f3db_wide_mhz"] / figures["f3db_narrow_mhz"]
    figures["f3db_narrow_slow_rc_mhz"] = Chain(found, "narrow", RC_SLOW).corner() / 1e6
    figures["f3db_narrow_fast_rc_mhz"] = Chain(found, "narrow", RC_FAST).corner() / 1e6

    # in-band IM3 and the share of each stage
    for name, chain in (("narrow", narrow), ("wide", wide)):
        figure, detail = chain.im3()
        if detail["clipped"]:
            raise BenchError(f"{name}: {', '.join(detail['clipped'])} clips at full scale")
        figures[f"im3_{name}_dbc"] = figure
        for stage in ("gm", "tia", "biquad"):
            figures[f"im3_{name}_{stage}_dbc"] = detail[stage]
        figures[f"im3_{name}_at_tia_dbc"] = detail["at_tia"]

    # noise
    density, parts = narrow.input_noise(1e6)
    figures["vn_1mhz_nv"] = density * 1e9
    for group, value in parts.items():
        figures[f"vn_{group}_nv"] = value * 1e9

    # out-of-band intercept and SFDR
    figures["oob_iip3_dbvp"] = narrow.intercept(OOB_F1, OOB_F2, db(OOB_TONE))
    gain = np.abs(narrow.transfer(np.array([F1, F2])))
    tone_dbvp = db(float(np.mean(TONE_PEAK / gain)))
    iip3 = tone_dbvp - figures["im3_narrow_dbc"] / 2
    # The noise in dBVp is the peak of a sine of the same power, so that
    # both sides of the SFDR are in one unit.
    noise_dbvp = db(density * math.sqrt(SFDR_BANDWIDTH) * math.sqrt(2))
    figures["iip3_inband_dbvp"] = iip3
    figures["noise_100khz_dbvp"] = noise_dbvp
    figures["sfdr_db"] = 2 / 3 * (iip3 - noise_dbvp)

    # output ranges and the levels where a stage clips, narrow
    figures["tia_range_vpk"] = found.tia.output_range
    figures["biquad_range_vpk"] = found.biquad.output_range
    figures["clip_inband_dbvp"] = narrow.clip_level([F1, F2])
    figures["clip_blocker_20mhz_dbvp"] = narrow.clip_level([OOB_F1])
    full_scale = TONE_PEAK / gain
    taken = {stage: float(np.sum(np.abs(value[:2] * full_scale)))
             for stage, value in narrow.stage_gains(np.array([F1, F2])).items()}
    figures["clip_blocker_20mhz_with_tones_dbvp"] = narrow.clip_level([OOB_F1], taken)

    # Gm cell's own noise against level, input-referred
    for name, value in found.gm.noise_level.items():
        unit = "mv" if name == "peak_shift" else "nv"
        scale = 1e3 if name == "peak_shift" else 1e9
        figures[f"gm_level_{name}_{unit}"] = value * scale
    if found.gm.noise_level:
        figures["gm_level_change_db"] = db(found.gm.noise_level["peak"]
                                           / found.gm.noise_level["idle"])

    figures.update(sweep_figures(narrow))
    return figures


def level_name(value):
    return f"m{-value:g}" if value < 0 else f"{value:g}"


def sweep_figures(chain):
    """Blocker and out-of-band intercept sweeps, narrow, with their clip marks."""
    figures = {"sweep_blocker_clip_dbvp": chain.blocker_clip()}
    for row in chain.blocker_sweep(BLOCKER_LEVELS):
        name = level_name(row["blocker_dbvp"])
        figures[f"sweep_blocker_{name}_gain_change_db"] = row["gain_change_db"]
        figures[f"sweep_blocker_{name}_im3_dbc"] = row["im3_dbc"]
    for row in chain.intercept_sweep(INTERCEPT_F1, INTERCEPT_SPACING):
        name = f"{row['f1_mhz']:g}"
        if math.isfinite(row["iip3_dbvp"]):
            figures[f"sweep_oob_f{name}_iip3_dbvp"] = row["iip3_dbvp"]
        figures[f"sweep_oob_f{name}_clip_dbvp"] = row["clip_dbvp"]
    return figures


def block_figures(found):
    """The fitted block figures that the model is built from."""
    figures = {"gm_ms": abs(found.gm.gm) * 1e3,
               **{f"gm_cubic_{name}_ma_per_v3": abs(cubic.mean) * 1e3
                  for name, cubic in found.gm.cubic.items()},
               "r_f_ohm": found.elements.r_f, "r_biquad_ohm": found.elements.r_1}
    narrow = Chain(found, "narrow")
    _, biquad_error = narrow.biquad(np.array([1e6]))
    figures["tia_ota_input_nv"] = found.gm.ota_noise * 1e9
    figures["biquad_ota_input_nv"] = found.biquad.noise["biquad_ota"] / abs(biquad_error[0]) * 1e9
    for mode in blocks.MODES:
        figures[f"c_f_{mode}_pf"] = found.elements.c_f[mode].c * 1e12
        figures[f"c_1_{mode}_pf"] = found.elements.c_1[mode].c * 1e12
        figures[f"c_2_{mode}_pf"] = found.elements.c_2[mode].c * 1e12
        for stage in ("tia", "biquad"):
            amplifier = getattr(found, stage).amplifier[mode]
            figures[f"{stage}_{mode}_a0_db"] = db(amplifier.a0)
            figures[f"{stage}_{mode}_gbw_mhz"] = amplifier.gbw / 1e6
            figures[f"{stage}_{mode}_cubic_mv_per_v3"] = abs(getattr(found, stage).cubic[mode].mean) * 1e3
    return figures


def show(figures, stream=sys.stdout):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
        print(f"{name} = {value:.4f}", file=stream)


# ==================================================================
# Chain two-tone
# ==================================================================

def im3_deck(corner):
    """The im3 bench's own deck with the corner's cells in place of its include."""
    text = (ROOT / "benches" / "im3.sp").read_text()
    include = re.compile(r"^\.include\s+\.\./cells/binquad\.spice\s*$", re.MULTILINE)
    if not include.search(text):
        raise BenchError("benches/im3.sp: no '.include ../cells/binquad.spice' line to replace")
    cells = "\n".join([f".include {corner.header}", f".include {corner.netlist}",
                       f".include {CELLS / 'tia.spice'}", f".include {CELLS / 'biquad.spice'}",
                       subckt_text(CELLS / "binquad.spice", "binquad")])
    return include.sub(lambda _: cells, text)


def replaced(text, old, new):
    if old not in text:
        raise BenchError(f"benches/im3.sp: no '{old}' line")
    return text.replace(old, new)


def chain_blocker(corner, level):
    """The im3 bench's narrow run with a BLOCKER_F tone of level (V peak) at the input."""
    text = im3_deck(corner)
    text = replaced(text, ".param incm=0.5 narrow_only=0 tone_vp=0.3",
                    ".param incm=0.5 narrow_only=1 tone_vp=0.3")
    for side, sign in (("p", 1), ("n", -1)):
        text = replaced(text, f"v{side}2   m{side}   cm dc 0            sin(0 0 1.2meg)",
                        f"v{side}2   m{side}   b{side}  dc 0            sin(0 0 1.2meg)\n"
                        f"v{side}3   b{side}   cm dc 0            "
                        f"sin(0 {sign * level / 2:.6g} {BLOCKER_F:g})")
    text = replaced(text, "tran 4n 10u 0 4n", blocks.BLOCKER_TRAN)
    raws = run_deck(corner.folder / "chain_blocker", text, ["im3_narrow.raw"])
    plot = blocks.plot_of(raws, "im3_narrow.raw", "tran")
    signal = blocks.vector(plot, "v(outp),v(outn)")
    try:
        figure, detail = im3(plot.scale, signal, F1, F2, WINDOW)
    except MeasureError as error:
        raise BenchError(f"chain_blocker/im3_narrow.raw: {error}") from None
    return figure, detail


def chain_im3(corner):
    """The im3 bench's own deck on the corner's cells, with the TIA outputs kept."""
    text = im3_deck(corner)
    for mode in blocks.MODES:
        line = f"write im3_{mode}.raw v(outp) v(outn)"
        if line not in text:
            raise BenchError(f"benches/im3.sp: no '{line}' line")
        text = text.replace(line, line + " v(xdut.tp) v(xdut.tn)")
    raws = run_deck(corner.folder / "chain", text, [f"im3_{mode}.raw" for mode in blocks.MODES])
    figures = {}
    for mode in blocks.MODES:
        plot = blocks.plot_of(raws, f"im3_{mode}.raw", "tran")
        for node, pair in (("out", "v(outp),v(outn)"), ("tia", "v(xdut.tp),v(xdut.tn)")):
            try:
                figure, detail = im3(plot.scale, blocks.vector(plot, pair), F1, F2, WINDOW)
            except MeasureError as error:
                raise BenchError(f"im3_{mode}.raw: {error}") from None
            figures[f"chain_{node}_{mode}_dbc"] = figure
            figures[f"chain_{node}_{mode}_tone1"] = detail["tone1"]
    return figures


def transfer_figures(found):
    """Passband gain and corners of the model in both modes."""
    figures = {}
    for mode in blocks.MODES:
        chain = Chain(found, mode)
        figures[f"gain_{mode}_db"] = db(abs(chain.transfer(np.array([100e3]))[0]))
        figures[f"f3db_{mode}_mhz"] = chain.corner() / 1e6
    return figures


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m binquad.figures",
                                     description="Block benches, chain model and its agreement.")
    parser.add_argument("bench", choices=["model", "transfer", "agreement"])
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        if args.bench == "model":
            found = blocks.measure(corner)
            show(block_figures(found))
            show(model_figures(found))
            return 0

        # the model's passband alone, from block benches with none of their
        # optional runs
        if args.bench == "transfer":
            found = blocks.measure(corner, ())
            show(transfer_figures(found))
            return 0

        # The agreement needs the in-band IM3, the output ranges and the
        # blocker runs, so the block benches leave out their noise, noise
        # level and out-of-band runs.
        found = blocks.measure(corner, ("range", "blocker"))
        model = {mode: Chain(found, mode).im3() for mode in blocks.MODES}
        chain = chain_im3(corner)
        errors = {}
        for mode in blocks.MODES:
            figure, detail = model[mode]
            errors[f"im3_{mode}_model_dbc"] = figure
            errors[f"im3_{mode}_chain_dbc"] = chain[f"chain_out_{mode}_dbc"]
            errors[f"im3_{mode}_error_db"] = abs(figure - chain[f"chain_out_{mode}_dbc"])
            errors[f"im3_{mode}_at_tia_model_dbc"] = detail["at_tia"]
            errors[f"im3_{mode}_at_tia_chain_dbc"] = chain[f"chain_tia_{mode}_dbc"]
        errors["im3_error_db"] = max(errors[f"im3_{mode}_error_db"] for mode in blocks.MODES)

        # blocker point, narrow
        narrow = Chain(found, "narrow")
        point = narrow.blocker_clip() - BLOCKER_BACKOFF_DB
        figure, detail = narrow.im3(blocker=10 ** (point / 20))
        if detail["clipped"]:
            raise BenchError(f"{', '.join(detail['clipped'])} clips at the blocker point")
        chain_figure, chain_detail = chain_blocker(corner, 10 ** (point / 20))
        plain = chain["chain_out_narrow_tone1"]
        errors["blocker_point_dbvp"] = point
        errors["blocker_im3_model_dbc"] = figure
        errors["blocker_im3_chain_dbc"] = chain_figure
        errors["blocker_im3_error_db"] = abs(figure - chain_figure)
        errors["blocker_gain_change_model_db"] = detail["gain_change"]
        errors["blocker_gain_change_chain_db"] = db(chain_detail["tone1"] / plain)
        show(errors)
        return 0
    except (BenchError, RawFileError, MeasureError, ValueError, np.linalg.LinAlgError) as error:
        print(f"binquad.figures {args.bench}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
