# ------------------------------------------------------------------
# results_table.py   README results table from a signoff run
# ------------------------------------------------------------------

"""Print the README's tables of results from signoff's values.csv files.

Usage: python3 tools/results_table.py [--rst] CHAIN_VALUES OTA_VALUES "RUN"
CHAIN_VALUES and OTA_VALUES are build/signoff/binquad/spec/values.csv and
build/signoff/ota/spec/values.csv. RUN names the run that made the figures;
it is printed under the tables. The limits and corners of each row are read
from the signoff configurations. --rst prints the tables as reStructuredText
list tables, for the datasheet.
"""

import csv
import sys
import tomllib
from pathlib import Path

from crossings import list_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "binquad.toml"
OTA_CONFIG = ROOT / "signoff" / "ota.toml"
CORNERS = ["typ", "slow_cold", "fast_hot"]

# rows of the specification: (row in the configuration, label, format)
ROWS = [
    ("gain_narrow", "Passband gain at 100 kHz, narrow (dB)", ".2f"),
    ("gain_wide", "Passband gain at 100 kHz, wide (dB)", ".2f"),
    ("f3db_narrow", "-3 dB corner, narrow (MHz)", ".2f"),
    ("ratio", "Wide over narrow corner", ".3f"),
    ("im3_narrow", "In-band IM3, narrow (dBc)", ".1f"),
    ("im3_wide", "In-band IM3, wide (dBc)", ".1f"),
    ("oob_iip3", "Out-of-band IIP3 (dBVp)", ".1f"),
    ("noise", "Input noise at 1 MHz (nV/rtHz)", ".2f"),
    ("idd", "Supply current (mA)", ".2f"),
    ("selectivity", "Selectivity, 1 MHz over 20 MHz (dB)", ".1f"),
    ("pm_tia_dm", "TIA differential phase margin (deg)", ".1f"),
    ("pm_tia_cm", "TIA common-mode phase margin (deg)", ".1f"),
    ("pm_biquad_dm", "Biquad differential phase margin (deg)", ".1f"),
    ("pm_biquad_cm", "Biquad common-mode phase margin (deg)", ".1f"),
    ("startup", "Start-up settling after a 1 or 100 us supply ramp, worst case (us)", ".1f"),
    ("model_im3", "Model against transistors, in-band IM3 (dB)", ".2f", "model and extracted ota, rest schematic"),
    ("sfdr", "SFDR in 100 kHz, narrow, stretch (dB)", ".1f", "model"),
]

# the configuration's own rows, in a second table
OWN_ROWS = [
    ("op_tail_margin", "OTA tail margin over saturation (mV)", ".0f"),
    ("op_pair_margin", "OTA pair margin over saturation (mV)", ".0f"),
    ("op_qfg_offset", "QFG gate offset from its bias (mV)", ".2f"),
    ("op_vicm_error", "Stage input common mode error (mV)", ".1f"),
    ("op_gm_leftover", "Gm leftover current (uA)", ".2f"),
    ("op_tia_sink_margin", "TIA sink margin over saturation (mV)", ".0f"),
    ("op_biquad_sink_margin", "Biquad sink margin over saturation (mV)", ".0f"),
    ("op_fold_margin", "OTA folding sink margin over saturation (mV)", ".0f"),
    ("op_out_nmos_margin", "OTA output NMOS margin over saturation (mV)", ".0f"),
    ("op_out_pmos_margin", "OTA output PMOS margin over saturation (mV)", ".0f"),
    ("replica_pm", "Sink replica loop phase margin (deg)", ".1f"),
    ("gm_bias_pm", "Gm bias loop phase margin (deg)", ".1f"),
    ("constant_gm_pm", "Constant-gm loop phase margin (deg)", ".1f"),
    ("icm_pm", "Input common-mode loop phase margin (deg)", ".1f"),
    ("cm_recovery", "Recovery after a common-mode step (us)", ".1f"),
    ("idd_corners", "Supply current at every corner (mA)", ".2f"),
    ("model_gain_narrow", "Passband gain at 100 kHz, narrow, model (dB)", ".2f",
     "model and extracted ota, rest schematic"),
    ("model_blocker_im3", "Model against transistors, IM3 with a 20 MHz blocker (dB)", ".2f",
     "model and extracted ota, rest schematic"),
]

# rows of the drawn OTA's own configuration
OTA_ROWS = [
    ("ota_pm_dm", "Extracted OTA, TIA differential loop margin (deg)", ".1f"),
    ("ota_pm_cm", "Extracted OTA, TIA common-mode loop margin (deg)", ".1f"),
    ("coupling_balance", "Worst partner coupling imbalance (of its allowance)", ".2f"),
]


def specification(path):
    """{row name: its [[spec]] table}, from the configuration and the files that it includes."""
    config = tomllib.loads(path.read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    if "include" in config:
        rows |= specification(ROOT / config["include"])
    return rows


def limit(row):
    words = []
    if "min" in row and "max" in row:
        words.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        words.append(f"at least {row['min']:g}")
    else:
        words.append(f"at most {row['max']:g}")
    if "corners" in row:
        words.append(", ".join(row["corners"]) + " only")
    return ", ".join(words)


def load(path):
    """({(row, corner): [values]}, {row: netlists}) of the nominal runs."""
    values, netlists = {}, {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()[0]
            if "sample" in record["where"]:
                continue
            values.setdefault((record["row"], where), []).append(float(record["value"]))
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    return values, netlists


def cell(values, row, corner, worst, form):
    found = values.get((row, corner))
    if not found:
        return "not run"
    return format(worst(found), form)


def table(rows, values, netlists, rows_of_config, netlist_words, rst=False):
    lines = []
    for name, label, form, *words in rows:
        row = rows_of_config[name]
        worst = min if "min" in row else max
        corners = row.get("corners", CORNERS)
        cells = [cell(values, name, corner, worst, form) if corner in corners else "" for corner in CORNERS]
        netlist = words[0] if words else netlist_words(netlists.get(name, set()))
        lines.append([label, limit(row), netlist] + cells)
    header = ["Figure", "Limit", "Netlist"] + CORNERS
    if rst:
        print("\n".join(list_table(header, lines)))
    else:
        print("| " + " | ".join(header) + " |")
        print("|---" * len(header) + "|")
        for line in lines:
            print("| " + " | ".join(line) + " |")
    print()


def drawn_cells(path):
    """Cells that the configuration simulates from their layout."""
    config = tomllib.loads(path.read_text())
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


def chain_netlist(found):
    # signoff calls a run schematic while any of its blocks is, so the drawn
    # blocks are named from the configuration
    drawn = drawn_cells(CONFIG)
    if not found:
        return "not run"
    return "extracted " + ", ".join(drawn) + ", rest schematic" if drawn else "schematic"


def ota_netlist(found):
    return "extracted" if found == {"extracted"} else ", ".join(sorted(found)) or "not run"


def main(argv):
    rst = "--rst" in argv
    argv = [word for word in argv if word != "--rst"]
    if len(argv) != 4:
        sys.exit(__doc__)
    chain_path, ota_path, run = Path(argv[1]), Path(argv[2]), argv[3]
    for path in (chain_path, ota_path):
        if not path.is_file():
            sys.exit(f"no values file at {path}")
    values, netlists = load(chain_path)
    rows_of_config = specification(CONFIG)
    table(ROWS, values, netlists, rows_of_config, chain_netlist, rst)
    table(OWN_ROWS, values, netlists, rows_of_config, chain_netlist, rst)
    ota_values, ota_netlists = load(ota_path)
    table(OTA_ROWS, ota_values, ota_netlists, specification(OTA_CONFIG), ota_netlist, rst)
    print(f"Figures from {run}.")


if __name__ == "__main__":
    main(sys.argv)
