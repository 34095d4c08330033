#!/usr/bin/env python3
# ============================================================================
# plots.py    Datasheet curves from a sign-off run
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import MeasurementError, devices, model, rawfile, rf, runs, smallsignal  # noqa: E402

AC_VECTORS = ("frequency", "pkg_gen", "pkg_port", "pkg_pad", "pkg_outp", "pkg_outn")
RAIL_CASES = (("with_decaps", "decaps on"), ("without_decaps", "decaps off"))


def read(path):
    if not Path(path).is_file():
        raise runs.RunError(f"{path} is missing")
    return rawfile.read(path)


def band_curves(run, corner):
    """Gain, S11, amplitude imbalance and phase error of one corner's ac run, with the package."""
    plot = read(Path(run) / "ac" / corner / "ac.raw").plot_with(*AC_VECTORS)
    node = {name: plot[name] for name in AC_VECTORS}
    return {
        "frequency": np.real(node["frequency"]) / 1e9,
        "gain": rf.gain_db(node["pkg_pad"], node["pkg_outp"], node["pkg_outn"]),
        "s11": rf.db20(rf.s11(node["pkg_gen"], node["pkg_port"])),
        "imbalance": rf.imbalance_db(node["pkg_outp"], node["pkg_outn"]),
        "phase_error": rf.phase_error_deg(node["pkg_outp"], node["pkg_outn"]),
    }


def noise_curve(run, corner):
    plot = read(Path(run) / "noise" / corner / "noise.raw").plot_with("frequency", "nf")
    return {"frequency": np.real(plot["frequency"]) / 1e9, "nf": np.real(plot["nf"])}


def figure(title, source, ylabel):
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.set_title(f"{title}\n{source}", fontsize=9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def finish(fig, axis, path, limits=()):
    for index, level in enumerate(limits):
        axis.axhline(level, color="black", ls=":", lw=1, label=None if index else "limit")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def bound(row):
    return row.minimum if row.sense == "min" else row.maximum


# ---------------------------------------------------------------- plots

def typical_and_worst(run, label, config, found, out):
    """Gain, S11 and NF at tt and at the corner where the run puts each nearest its limit."""
    rows = {row.name: row for row in config.rows}
    plans = [("gain", "Gain with the package", "gain (dB)", band_curves, "gain.png"),
             ("s11", "S11 with the package", "S11 (dB)", band_curves, "s11.png"),
             ("nf", "Noise figure", "NF (dB)", noise_curve, "noise_figure.png")]
    for name, title, ylabel, curves, target in plans:
        row = rows[name]
        worst = runs.worst_corner(found, row, config.corners)
        fig, axis = figure(f"{title}, tt and worst corner", f"extracted core, {label}", ylabel)
        for corner in dict.fromkeys(["tt", worst]):
            data = curves(run, corner)
            axis.plot(data["frequency"], data[name], label=corner + (" (worst)" if corner == worst else ""))
        finish(fig, axis, out / target, [bound(row)])


def balance(run, label, config, out):
    rows = {row.name: row for row in config.rows}
    data = {corner: band_curves(run, corner) for corner in config.corners}
    for name, title, ylabel in (("imbalance", "Amplitude imbalance, OUTP over OUTN", "imbalance (dB)"),
                                ("phase_error", "Phase error, OUTP against -OUTN", "phase error (deg)")):
        fig, axis = figure(title, f"extracted core, {label}", ylabel)
        for corner in config.corners:
            axis.plot(data[corner]["frequency"], data[corner][name], label=corner)
        limit = bound(rows[name])
        finish(fig, axis, out / f"{name}.png", [limit, -limit])


def rail_transfer(run, label, config, out):
    row = {row.name: row for row in config.rows}["supply_peak"]
    fig, axis = figure("Outer supply to inner rail, tt", f"schematic, {label}", "transfer (dB)")
    for case, name in RAIL_CASES:
        plot = read(Path(run) / "rail_transfer" / "tt" / f"{case}.raw").plot_with(
            "frequency", "rail_from_vdd", "rail_from_vss")
        frequency = np.real(plot["frequency"]) / 1e9
        line, = axis.semilogx(frequency, np.real(plot["rail_from_vdd"]), label=f"{name}, VDD driven")
        axis.semilogx(frequency, np.real(plot["rail_from_vss"]), "--", color=line.get_color(),
                      label=f"{name}, VSS driven")
    finish(fig, axis, out / "rail_transfer.png", [bound(row)])


def model_against_transistors(run, label, config, out):
    """Gain, S11 and NF at tt from the model of the model bench's operating point and from the ac and noise runs."""
    folder = Path(run) / "model" / "tt"
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise runs.RunError(f"{cells} is missing")
    text = devices.core_netlist(cells.read_text(), (ROOT / "spice/hokdec_core.spice").read_text())
    header = folder / "header.spice"
    found = re.search(r"(?m)^\.temp\s+(\S+)", header.read_text()) if header.is_file() else None
    if not found:
        raise runs.RunError(f"{header} gives no temperature")
    network = model.build(smallsignal.read(folder, text, float(found[1])))

    transistors = band_curves(run, "tt")
    noise = noise_curve(run, "tt")
    found = model.response(network, transistors["frequency"] * 1e9)
    noise_figure = [model.noise(network, frequency * 1e9)[0] for frequency in noise["frequency"]]

    fig, axis = figure("Model against the transistors, tt", f"model and extracted core, {label}", "dB")
    for name, ours, theirs, frequency in (("gain", found.gain_db, transistors["gain"], transistors["frequency"]),
                                          ("S11", found.s11_db, transistors["s11"], transistors["frequency"]),
                                          ("NF", noise_figure, noise["nf"], noise["frequency"])):
        line, = axis.plot(frequency, theirs, label=f"{name}, transistors")
        axis.plot(frequency, ours, "--", color=line.get_color(), label=f"{name}, model")
    finish(fig, axis, out / "model.png")


# ---------------------------------------------------------------- command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("--run", required=True, help="spec folder of the sign-off run")
    parser.add_argument("--label", required=True, help="the sign-off run, as the datasheet names it")
    parser.add_argument("--rail-run", required=True, help="spec folder of make rail-transfer")
    parser.add_argument("--rail-label", required=True, help="the rail-transfer run, as the datasheet names it")
    parser.add_argument("--config", default=str(ROOT / "signoff/hokdec.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        config = runs.config(args.config)
        found = runs.values(Path(args.run) / "values.csv")
        typical_and_worst(args.run, args.label, config, found, out)
        balance(args.run, args.label, config, out)
        rail_transfer(args.rail_run, args.rail_label, config, out)
        model_against_transistors(args.run, args.label, config, out)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
