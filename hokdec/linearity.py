# ============================================================================
# linearity.py    Tone amplitudes, intercept points and compression
# ============================================================================

import numpy as np

from hokdec import MeasurementError

SOURCE_IMPEDANCE = 50.0

# A window holds a whole number of periods of every tone to this share of a
# period, else leakage between the tones would pass for distortion.
COHERENCE_TOLERANCE = 1e-6


# ---------------------------------------------------------------- power

def available_dbm(peak_volts, resistance=SOURCE_IMPEDANCE):
    """Available power of a sine source of PEAK_VOLTS behind RESISTANCE."""
    if peak_volts <= 0:
        raise MeasurementError(f"a source amplitude must be positive, not {peak_volts}")
    return 10 * np.log10(peak_volts ** 2 / (8 * resistance) / 1e-3)


def peak_volts(dbm, resistance=SOURCE_IMPEDANCE):
    """Open-circuit peak voltage of a source with available power DBM."""
    return float(np.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10)))


# ---------------------------------------------------------------- spectrum

def tone_amplitudes(time, signal, frequencies):
    """Peak amplitude of each frequency in a uniformly sampled window.

    The window must hold a whole number of periods of each frequency, and
    the samples must be uniform, as ngspice's linearize gives them, with the
    sample at the end of the window left out.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.size < 16 or signal.shape != time.shape:
        raise MeasurementError("time and signal must be equal vectors of 16 samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("the waveform holds a value that is not finite")
    steps = np.diff(time)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasurementError("the samples are not uniform in time")

    # The window is one step per sample, so the caller leaves out the sample
    # at its end, which repeats the first one.
    window = step * time.size
    amplitudes = []
    for frequency in frequencies:
        periods = frequency * window
        if abs(periods - round(periods)) > COHERENCE_TOLERANCE * max(1.0, periods) or round(periods) < 1:
            raise MeasurementError(f"the window of {window:.6g} s holds {periods:.6g} periods of {frequency:.6g} Hz")
        phase = np.exp(-2j * np.pi * frequency * (time - time[0]))
        amplitudes.append(2 * abs(np.mean(signal * phase)))
    return np.array(amplitudes)


def db20(amplitude):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise MeasurementError("an amplitude is zero, so its level has no value in dB")
    return 20 * np.log10(amplitude)


# ---------------------------------------------------------------- figures

def intercept_dbm(input_dbm, fundamental, product, order):
    """Input intercept point of an ORDER product from peak output amplitudes.

    The fundamental grows 1 dB and the product ORDER dB for each dB of input,
    so the lines meet (fundamental - product) / (ORDER - 1) above the input.
    """
    if order < 2:
        raise MeasurementError(f"an intercept needs an order of 2 or more, not {order}")
    return input_dbm + (db20(fundamental) - db20(product)) / (order - 1)


def slope(input_dbm, levels_db):
    """Growth of an output level in dB for each dB of input, by least squares."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    levels_db = np.asarray(levels_db, dtype=float)
    if input_dbm.size < 2 or levels_db.shape != input_dbm.shape or np.ptp(input_dbm) == 0:
        raise MeasurementError("a slope needs two or more distinct input levels")
    return float(np.polyfit(input_dbm, levels_db, 1)[0])


def compression_dbm(input_dbm, gain_db, drop_db=1.0):
    """Input level at which the gain has fallen DROP_DB below its first value.

    The input levels must rise. The crossing is interpolated linearly between
    the two levels around it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 2 or gain_db.shape != input_dbm.shape:
        raise MeasurementError("compression needs two or more input levels with a gain each")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("the input levels must rise")
    target = gain_db[0] - drop_db
    below = np.nonzero(gain_db <= target)[0]
    if below.size == 0:
        raise MeasurementError(f"the gain never falls {drop_db} dB below {gain_db[0]:.3f} dB "
                               f"up to {input_dbm[-1]:.1f} dBm")
    index = below[0]
    if index == 0:
        raise MeasurementError("the gain is already compressed at the lowest input level")
    x0, x1 = input_dbm[index - 1], input_dbm[index]
    y0, y1 = gain_db[index - 1], gain_db[index]
    return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))
