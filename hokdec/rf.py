# ============================================================================
# rf.py    S11, gain, imbalance and band figures
# ============================================================================

import numpy as np
import skrf

from hokdec import MeasurementError

SOURCE_IMPEDANCE = 50.0

# Relative slack on band edges and sweep points, far below any sweep step,
# so that an edge printed by ngspice as 2.4999999999e9 still counts.
EDGE_TOLERANCE = 1e-9


# ---------------------------------------------------------------- helpers

def _vector(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty vector")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def _same_length(*pairs):
    arrays = [_vector(values, name) for values, name in pairs]
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        names = ", ".join(f"{name} ({array.size})" for array, (_, name) in zip(arrays, pairs))
        raise MeasurementError(f"vectors differ in length: {names}")
    return arrays


def _ratio(numerator, denominator, name):
    if np.any(denominator == 0):
        raise MeasurementError(f"{name} is zero at point {int(np.argmax(denominator == 0))}")
    return numerator / denominator


def db20(values):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasurementError(f"zero magnitude at point {int(np.argmax(magnitude == 0))} has no dB value")
    return 20.0 * np.log10(magnitude)


def wrap_degrees(angle):
    """Wrap an angle in degrees to (-180, 180]."""
    angle = np.asarray(angle, dtype=float)
    return angle - 360.0 * np.ceil((angle - 180.0) / 360.0)


def frequency_vector(frequency):
    """Check a sweep and return it as real Hz."""
    frequency = _vector(frequency, "frequency")
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise MeasurementError("frequency has an imaginary part")
        frequency = frequency.real
    frequency = frequency.astype(float)
    if np.any(frequency <= 0):
        raise MeasurementError("frequency holds a point at or below 0 Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not rise monotonically")
    return frequency


# ---------------------------------------------------------------- input match

def s11(gen, port):
    """S11 from the open-circuit generator voltage and the port voltage.

    The port is the node after the 50 ohm source resistor, so
    S11 = 2 V(port) / V(gen) - 1.
    """
    gen, port = _same_length((gen, "V(gen)"), (port, "V(port)"))
    return 2.0 * _ratio(port, gen, "V(gen)") - 1.0


def input_impedance(gen, port, source_impedance=SOURCE_IMPEDANCE):
    gen, port = _same_length((gen, "V(gen)"), (port, "V(port)"))
    return source_impedance * _ratio(port, gen - port, "V(gen) - V(port)")


def s11_from_impedance(frequency, impedance, reference=SOURCE_IMPEDANCE):
    """S11 of a one-port with the given input impedance."""
    frequency = frequency_vector(frequency)
    (impedance,) = _same_length((impedance, "Zin"))
    if impedance.size != frequency.size:
        raise MeasurementError("Zin and frequency differ in length")
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        z=impedance.reshape(-1, 1, 1),
        z0=reference,
    )
    return network.s[:, 0, 0]


# ---------------------------------------------------------------- gain and balance

def differential_gain(pad, outp, outn):
    pad, outp, outn = _same_length((pad, "V(pad)"), (outp, "V(outp)"), (outn, "V(outn)"))
    return _ratio(outp - outn, pad, "V(pad)")


def gain_db(pad, outp, outn):
    return db20(differential_gain(pad, outp, outn))


def imbalance_db(outp, outn):
    """Amplitude imbalance, positive when outp is the larger."""
    outp, outn = _same_length((outp, "V(outp)"), (outn, "V(outn)"))
    return db20(_ratio(outp, outn, "V(outn)"))


def phase_error_deg(outp, outn):
    """Deviation of arg(outp / outn) from 180 degrees, in (-180, 180]."""
    outp, outn = _same_length((outp, "V(outp)"), (outn, "V(outn)"))
    ratio = _ratio(outp, outn, "V(outn)")
    if np.any(ratio == 0):
        raise MeasurementError(f"V(outp) is zero at point {int(np.argmax(ratio == 0))}")
    return wrap_degrees(np.angle(ratio, deg=True) - 180.0)


# ---------------------------------------------------------------- band figures

def band_mask(frequency, band):
    """Points of a closed band, whose two edges must both be sweep points.

    A worst value often sits at an edge (gain falls and S11 rises towards
    the top of the band), so a sweep that steps past an edge is refused
    rather than read a little short.
    """
    frequency = frequency_vector(frequency)
    low, high = (float(edge) for edge in band)
    if not 0 < low <= high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is not a rising positive range")

    slack_low = low * EDGE_TOLERANCE
    slack_high = high * EDGE_TOLERANCE
    if frequency[0] > low + slack_low or frequency[-1] < high - slack_high:
        raise MeasurementError(
            f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band {low:g} to {high:g} Hz"
        )
    for edge, slack in ((low, slack_low), (high, slack_high)):
        if not np.any(np.abs(frequency - edge) <= slack):
            nearest = frequency[int(np.argmin(np.abs(frequency - edge)))]
            raise MeasurementError(f"band edge {edge:g} Hz is no sweep point (nearest is {nearest:.10g} Hz)")

    return (frequency >= low - slack_low) & (frequency <= high + slack_high)


def _in_band(frequency, values, band, name):
    mask = band_mask(frequency, band)
    values = _vector(values, name)
    if values.size != mask.size:
        raise MeasurementError(f"{name} and frequency differ in length")
    if np.iscomplexobj(values):
        raise MeasurementError(f"{name} must be real for a band figure")
    return values[mask]


def band_min(frequency, values, band, name="values"):
    return float(np.min(_in_band(frequency, values, band, name)))


def band_max(frequency, values, band, name="values"):
    return float(np.max(_in_band(frequency, values, band, name)))


def band_max_abs(frequency, values, band, name="values"):
    return float(np.max(np.abs(_in_band(frequency, values, band, name))))


def band_max_gap(frequency, first, second, band):
    """Largest absolute difference between two curves over a band."""
    first = _in_band(frequency, first, band, "first curve")
    second = _in_band(frequency, second, band, "second curve")
    return float(np.max(np.abs(first - second)))


# ---------------------------------------------------------------- spot values

def nearest_index(frequency, target, tolerance=0.01):
    """Index of the sweep point nearest target, which must lie within tolerance."""
    frequency = frequency_vector(frequency)
    target = float(target)
    if not target > 0:
        raise MeasurementError(f"frequency {target:g} Hz is not positive")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance * target:
        raise MeasurementError(
            f"no sweep point within {100 * tolerance:g} % of {target:g} Hz (nearest is {frequency[index]:g} Hz)"
        )
    return index
