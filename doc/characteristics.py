#!/usr/bin/env python3
# ============================================================================
# characteristics.py    Datasheet tables from a sign-off run
# ============================================================================

import argparse
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import runs, startup  # noqa: E402

LABELS = {
    "gain":                       "Gain, 0.1 to 2.5 GHz, lowest",
    "s11":                        "S11, 0.1 to 2.5 GHz, highest",
    "package_gain_loss":          "Gain loss from the package",
    "nf":                         "NF, 0.2 to 2.5 GHz, highest",
    "supply_peak":                "Outer supply to inner rail, peak",
    "decap_vdd_phase_margin":     "Decap loop phase margin, VDD",
    "decap_gnd_phase_margin":     "Decap loop phase margin, VSS",
    "input_phase_margin":         "Input loop phase margin",
    "startup":                    "Stages stuck after start-up or EN",
    "power":                      "Power from VDD and VDDQ",
    "function_typical":           "Transient gain at 1 GHz, typical",
    "function":                   "Transient gain at 1 GHz",
    "mismatch_yield":             "Mismatch yield at 2 GHz",
    "model_gain":                 "Model gain error at 1 GHz",
    "iip2_median":                "Share of samples with IIP2 of +30 dBm",
    "imbalance":                  "Amplitude imbalance over the band",
    "phase_error":                "Phase error over the band",
    "bias_phase_margin":          "Bias loop phase margin",
    "mismatch_yield_typical":     "Mismatch yield at 2 GHz, typical",
    "mismatch_yield_high_supply": "Mismatch yield at 2 GHz, 1.32 V",
}
SOURCES = {"layout": "extracted", "schematic": "schematic"}

# The model benches read the operating point of whichever netlist the run
# simulates, so their rows name the model and that netlist.
MODEL_BENCHES = {"model": "model against {netlist}", "iip2": "model of {netlist}"}
NOT_MEASURED = "not measured"


# ---------------------------------------------------------------- rows

def matched(row, measured, corners):
    """{corner: Value} of a row, one entry for each corner that it must hold at.

    A row run at several settings of a corner (at = {...}) keeps the value
    nearest its bound there; one setting given twice is an error.
    """
    expected = row.corners or corners
    found, seen = {}, set()
    for where, value in measured.items():
        setting = where.split(",")[0]
        words = setting.split()
        if not words:
            raise runs.RunError(f"{row.name} has a value with no corner")
        corner = words[0]
        if corner not in expected:
            raise runs.RunError(f"{row.name} has a value at {where}, where the configuration does not run it")
        if setting in seen:
            raise runs.RunError(f"{row.name} has two values at {setting}")
        seen.add(setting)
        if corner in found:
            worse = value.value < found[corner].value if row.sense == "min" else value.value > found[corner].value
            if not worse:
                continue
        found[corner] = value
    missing = [corner for corner in expected if corner not in found]
    if missing:
        raise runs.RunError(f"the run has no value of {row.name} at {', '.join(missing)}")
    for value in found.values():
        if value.unit != row.unit:
            raise runs.RunError(f"{row.name} at {value.where} is in {value.unit!r}, the configuration says {row.unit!r}")
    return {corner: found[corner] for corner in expected}


def number(value, integer):
    return f"{value:.0f}" if integer else f"{value:.2f}"


def limit(row):
    bound = row.minimum if row.sense == "min" else row.maximum
    notes = [note for note, flag in (("own", not row.locked), ("stretch", row.stretch)) if flag]
    return f"{bound:g} {row.sense}" + (f" ({', '.join(notes)})" if notes else "")


def reason(row, config, items):
    for key in (f"{config.name}:spec:{row.name}", row.bench):
        if key in items:
            return items[key]
    raise runs.RunError(f"the run has no row {row.name}, and the pending list gives no reason for it")


def table_rows(config, found, items):
    """One line of cells for each row of the configuration, and the rows not measured with their reasons."""
    lines, missing = [], []
    for row in config.rows:
        label = LABELS.get(row.name, row.about[:1].upper() + row.about[1:])
        if row.name not in found:
            missing.append((label, reason(row, config, items)))
            lines.append([label, row.unit, NOT_MEASURED, "", "", "", limit(row), ""])
            continue

        by_corner = matched(row, found[row.name], config.corners)
        numbers = [value.value for value in by_corner.values()]
        integer = not row.samples and all(value == int(value) for value in numbers)
        if set(by_corner) == set(config.corners):
            where = "all"
        else:
            where = "; ".join(value.where.replace("mean of ", "") for value in by_corner.values())
        low, typical, high = number(min(numbers), integer), "", number(max(numbers), integer)
        if "tt" in by_corner:
            typical = number(by_corner["tt"].value, integer)

        # A row held at one corner gives one figure, under Typ at tt and
        # under its bound elsewhere.
        if len(by_corner) == 1:
            low, high = ("", "") if typical else (low, "") if row.sense == "min" else ("", high)
        sources = {SOURCES.get(value.netlist, config.netlist) for value in by_corner.values()}
        if row.bench in MODEL_BENCHES:
            sources = {MODEL_BENCHES[row.bench].format(netlist=source) for source in sources}
        lines.append([label, row.unit, where, low, typical, high, limit(row), ", ".join(sorted(sources))])

    unknown = sorted(set(found) - {row.name for row in config.rows})
    if unknown:
        raise runs.RunError(f"the run has rows that the configuration lacks: {', '.join(unknown)}")
    return lines, missing


# ---------------------------------------------------------------- text

def simple_table(header, lines):
    widths = [max(len(cells[column]) for cells in [header, *lines]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, text(header), rule, *map(text, lines), rule]


def paragraph(text):
    return textwrap.wrap(text, 96) + [""]


def banner(label, source):
    return [f".. Generated by doc/characteristics.py from {source}.",
            f".. Run: {label}. Do not edit by hand.", ""]


def electrical(run, label, config, items):
    found = runs.values(Path(run) / "values.csv")
    lines, missing = table_rows(config, found, items)
    header = ["Parameter", "Unit", "Corners", "Min", "Typ", "Max", "Limit", "Source"]
    text = banner(label, "spec/values.csv")
    text += paragraph(f"The table below was generated by ``doc/characteristics.py`` from the values of one run "
                      f"({label}). Min and Max are taken over the corners named, where all stands for "
                      f"{', '.join(config.corners)}. Typ is the figure at tt, and each limit is the "
                      "specification's unless it is marked as the project's own.")
    text += simple_table(header, lines) + [""]
    if missing:
        text += paragraph("The rows below were not measured in this run, for the reasons that the sign-off's "
                          "pending list gives.")
        text += [f"* {name}: {why}" for name, why in missing] + [""]
    return "\n".join(text)


def enable(run, label, config):
    levels = {}
    for corner in config.corners:
        figures = startup.logged(Path(run) / "enable" / corner / "run.log")
        for key in ("vil_v", "vih_v", "hysteresis_v"):
            if key not in figures:
                raise runs.RunError(f"the enable bench printed no {key} at {corner}")
        if figures["vil_v"] >= figures["vih_v"]:
            raise runs.RunError(f"VIL {figures['vil_v']:.3f} V is not below VIH {figures['vih_v']:.3f} V at {corner}")
        levels[corner] = figures

    header = ["Corner", "VDD (V)", "VIL (V)", "VIH (V)", "Hysteresis (V)"]
    lines = [[corner, f"{config.supplies[corner]:.2f}", *(f"{levels[corner][key]:.3f}" for key in
                                                           ("vil_v", "vih_v", "hysteresis_v"))]
             for corner in config.corners]
    high = max(config.corners, key=lambda corner: levels[corner]["vih_v"])
    low = min(config.corners, key=lambda corner: levels[corner]["vil_v"])

    text = banner(label, "the enable bench's logs")
    text += paragraph("The table below was generated by ``doc/characteristics.py`` from the thresholds that "
                      f"the enable bench printed in one run ({label}).")
    text += simple_table(header, lines) + [""]
    text += paragraph(f"EN is read high at every corner once it exceeds {levels[high]['vih_v']:.3f} V "
                      f"(VIH at {high}), and low once it falls below {levels[low]['vil_v']:.3f} V (VIL at {low}).")
    return "\n".join(text)


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/characteristics.py")
    parser.add_argument("table", choices=["electrical", "enable"])
    parser.add_argument("--run", required=True, help="the spec folder of the run")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--config", default=str(ROOT / "signoff/hokdec.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        config = runs.config(args.config)
        if args.table == "electrical":
            text = electrical(args.run, args.label, config, runs.pending(args.pending))
        else:
            text = enable(args.run, args.label, config)
    except (runs.RunError, startup.StartupError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
