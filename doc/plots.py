#!/usr/bin/env python3
# ============================================================================
# plots.py    Datasheet curves from a sign-off run
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import rawfile, rf  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_fastpass", "ff_cold"]


def curves(run, bench, name):
    found = {}
    for corner in CORNERS:
        path = run / bench / corner / name
        if not path.exists():
            raise SystemExit(f"error: {path} is missing; run the sign-off first")
        found[corner] = rawfile.read(path)
    return found


def figure(title, ylabel):
    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def corner_plot(run, bench, vector, title, ylabel, path, limit=None):
    fig, axis = figure(title, ylabel)
    for corner, raw in curves(run, bench, f"{bench}.raw").items():
        plot = raw.plot_with("frequency", vector)
        axis.semilogx(np.real(plot["frequency"]) / 1e9, np.real(plot[vector]), label=corner)
    if limit is not None:
        axis.axhline(limit, color="red", lw=0.8)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build/signoff/hokdec/spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)

    # gain and S11
    fig, axis = figure("Gain and S11 with the package", "dB")
    for corner, raw in curves(run, "ac", "ac.raw").items():
        plot = raw.plot_with("frequency", "pkg_pad", "pkg_outp", "pkg_outn", "pkg_gen", "pkg_port")
        frequency = np.real(plot["frequency"]) / 1e9
        line, = axis.semilogx(frequency, rf.gain_db(plot["pkg_pad"], plot["pkg_outp"], plot["pkg_outn"]), label=corner)
        axis.semilogx(frequency, rf.db20(rf.s11(plot["pkg_gen"], plot["pkg_port"])), "--", color=line.get_color())
    axis.axvspan(0.1, 2.5, color="grey", alpha=0.08)
    axis.legend(fontsize=8, title="gain solid, S11 dashed", title_fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "gain_s11.png")

    # noise figure and rail transfer
    corner_plot(run, "noise", "nf", "Noise figure", "NF (dB)", out / "noise_figure.png")
    corner_plot(run, "supply", "rail_from_vdd", "Outer supply to inner rail, outer VDD driven", "transfer (dB)",
                out / "rail_transfer.png", limit=10)


if __name__ == "__main__":
    main()
