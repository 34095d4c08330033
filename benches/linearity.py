#!/usr/bin/env python3
# ============================================================================
# linearity.py    P1dB, IIP3 and IIP2 by transient tones at 1 GHz
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, devices, linearity, trim  # noqa: E402

# ---------------------------------------------------------------- plan
# The tones sit on a 40 MHz grid, so a 25 ns window holds whole periods of
# each tone and product. The run starts from the operating point, and 5 ns
# let the first cycles pass.
F1, F2   = 960e6, 1040e6
SINGLE   = 1e9
SETTLE   = 5e-9
WINDOW   = 25e-9
STEP     = 5e-12
TWO_TONE = (-35.0, -30.0)
SWEEP    = tuple(np.arange(-30.0, 1.0, 3.0))

PRODUCTS = {"fundamental": F1, "im3": 2 * F1 - F2, "im2": F1 + F2}


class BenchError(Exception):
    pass


def deck(header, netlist, runs):
    sources = [
        ".param a1=0 a2=0 fa=1e9 fb=1e9",
        "vgen1 gen g2 dc 0 sin(0 {a1} {fa})",
        "vgen2 g2 0 dc 0 sin(0 {a2} {fb})",
        "vdd   vddo  0 dc {vdd}",
        "vddq  vddqo 0 dc {vddq}",
        "ven   en    0 dc {vdd}",
        "xfix  gen en vddo 0 vddqo 0 pad outp outn hokdec_fixture",
    ]
    control = ["set num_threads=1"]
    for index, (a1, a2, fa, fb) in enumerate(runs):
        control += [f"alterparam a1={a1:.6e}", f"alterparam a2={a2:.6e}", f"alterparam fa={fa:.6e}",
                  f"alterparam fb={fb:.6e}", "reset",
                  f"tran {STEP:.3e} {SETTLE + WINDOW:.3e} {SETTLE:.3e} {STEP:.3e}",
                  "linearize v(outp) v(outn) v(pad)",
                  f"wrdata run{index}.txt v(outp) v(outn) v(pad)"]
    return bench.deck("HOKDEC linearity: tones at 1 GHz from 50 ohm", header, netlist, sources, control)


def waveform(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise BenchError(f"{path} does not hold three vectors")
    # The last sample closes the window and repeats the first.
    time, outp, outn, pad = data[:-1, 0], data[:-1, 1], data[:-1, 3], data[:-1, 5]
    return time, outp, outn, pad


def measure(directory, header, text):
    """(name, value) figures of the two tones and the rising single tone."""
    directory.mkdir(parents=True, exist_ok=True)
    runs = [(linearity.peak_volts(level), linearity.peak_volts(level), F1, F2) for level in TWO_TONE]
    runs += [(linearity.peak_volts(level), 0.0, SINGLE, SINGLE) for level in SWEEP]
    devices.simulate(directory, "linearity", deck(header, text, runs))

    # two tones
    levels = {name: [] for name in ("fundamental", "im3", "im2", "im2_outp", "im2_outn")}
    for index in range(len(TWO_TONE)):
        time, outp, outn, _ = waveform(directory / f"run{index}.txt")
        differential = linearity.tone_amplitudes(time, outp - outn, PRODUCTS.values())
        for name, amplitude in zip(PRODUCTS, differential):
            levels[name].append(amplitude)
        levels["im2_outp"].append(linearity.tone_amplitudes(time, outp, [F1 + F2])[0])
        levels["im2_outn"].append(linearity.tone_amplitudes(time, outn, [F1 + F2])[0])
    last = -1
    figures = [
        ("iip3_dbm", linearity.intercept_dbm(TWO_TONE[last], levels["fundamental"][last], levels["im3"][last], 3)),
        ("iip2_dbm", linearity.intercept_dbm(TWO_TONE[last], levels["fundamental"][last], levels["im2"][last], 2)),
        ("im3_slope", linearity.slope(TWO_TONE, linearity.db20(levels["im3"]))),
        ("im2_slope", linearity.slope(TWO_TONE, linearity.db20(levels["im2"]))),
        ("im2_outp_over_outn_db", float(linearity.db20(levels["im2_outp"][last])
                                       - linearity.db20(levels["im2_outn"][last]))),
    ]

    # one tone, rising
    gain = []
    for index in range(len(TWO_TONE), len(runs)):
        time, outp, outn, pad = waveform(directory / f"run{index}.txt")
        out = linearity.tone_amplitudes(time, outp - outn, [SINGLE])[0]
        gain.append(float(linearity.db20(out / runs[index][0])))
    figures.append(("p1db_dbm", linearity.compression_dbm(SWEEP, gain)))
    figures.append(("gain_from_source_db", gain[0]))
    return figures


def untrimmed(name):
    """iip2_dbm becomes iip2_untrimmed_dbm, im3_slope im3_slope_untrimmed."""
    stem, _, unit = name.rpartition("_")
    return f"{stem}_untrimmed_{unit}" if unit in ("dbm", "db") else f"{name}_untrimmed"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trimmed", action="store_true",
                        help="also run at the code that the iip2 bench chooses for the sample")
    arguments = parser.parse_args()
    directory, header, text = bench.inputs()

    if not arguments.trimmed:
        figures = measure(directory, header, text)
    else:
        code, tried = trim.choose(directory, header, text)
        before = measure(directory / "untrimmed", trim.header_at(header, trim.UNTRIMMED), text)
        after = before if code == trim.UNTRIMMED else measure(directory / f"code_{code}", trim.header_at(header, code), text)
        figures = [("trim_code", code), ("codes_tried", len(tried)), *after,
                   *((untrimmed(name), value) for name, value in before)]

    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run(main, (BenchError,))
