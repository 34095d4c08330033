#!/usr/bin/env python3
# ============================================================================
# model.py    Model against the transistors at 1 GHz
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import MeasurementError, bench, model, rawfile, rf, smallsignal  # noqa: E402


def transistors(directory):
    """Gain, S11 and NF of the transistors at 1 GHz, from the same run as the operating point."""
    ac = rawfile.read(directory / "model_ac.raw").plot_with("v(gen)", "v(xfix.src)", "v(pad)", "v(outp)", "v(outn)")
    frequency = rf.frequency_vector(ac["frequency"])
    if frequency.size != 1 or not np.isclose(frequency[0], smallsignal.SPOT):
        raise MeasurementError(f"the transistors' ac run is not one point at {smallsignal.SPOT:.4g} Hz")
    gain = rf.gain_db(ac["v(pad)"], ac["v(outp)"], ac["v(outn)"])[0]
    s11 = rf.db20(rf.s11(ac["v(gen)"], ac["v(xfix.src)"]))[0]

    # The source resistor sits at 290 K, so F is the input-referred density
    # over 4 k T0 Rs, as in the noise bench.
    noise = rawfile.read(directory / "model_noise.raw").plot_with("frequency", "inoise_spectrum")
    spot = rf.nearest_index(rf.frequency_vector(noise["frequency"]), smallsignal.SPOT)
    density = float(np.real(noise["inoise_spectrum"][spot]))
    if not density > 0:
        raise MeasurementError("the transistors' noise run gives no input noise at 1 GHz")
    nf = 10 * np.log10(density ** 2 / (4 * model.BOLTZMANN * model.NOISE_TEMPERATURE * model.SOURCE_RESISTANCE))
    return float(gain), float(s11), float(nf)


def main():
    directory, header, text = bench.inputs()
    parameters = smallsignal.extract(directory, header, text, float(os.environ["SIGNOFF_TEMP"]))
    found = dict(model.figures(parameters, smallsignal.SPOT))
    gain, s11, nf = transistors(directory)
    bench.report([
        ("gain_error_db",         model.gain_error_db(found["gain_db"], gain)),
        ("model_gain_db",         found["gain_db"]),
        ("transistor_gain_db",    gain),
        ("model_nf_db",           found["nf_db"]),
        ("transistor_nf_db",      nf),
        ("model_s11_db",          found["s11_db"]),
        ("transistor_s11_db",     s11),
        ("model_imbalance_db",    found["imbalance_db"]),
        ("model_phase_error_deg", found["phase_error_deg"]),
        ("model_m1_noise_share",  found["m1_noise_share"]),
        ("model_iip2_dbm",        found["iip2_dbm"]),
        ("model_im2_outp_over_outn_db", found["im2_outp_over_outn_db"]),
    ])


if __name__ == "__main__":
    bench.run(main)
