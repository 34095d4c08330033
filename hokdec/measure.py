# ============================================================================
# measure.py    Command line for the benches' post steps
# ============================================================================

import argparse
import sys

import numpy as np

from hokdec import MeasurementError, loopgain, model, rawfile, rf, touchstone

DEFAULT_BAND = (0.1e9, 2.5e9)
SPOT_FREQUENCY = 1e9
COPIES = ("pkg", "ideal")
NODES = ("gen", "port", "pad", "outp", "outn")
PROBE_VECTORS = ("v1", "i1", "v2", "i2")


class UsageError(MeasurementError):
    """A command line that names no valid measurement."""


class _Parser(argparse.ArgumentParser):
    # argparse exits with status 2 and its usage text, while the benches
    # expect one error line and status 1.
    def error(self, message):
        raise UsageError(message)


# ---------------------------------------------------------------- ac

def measure_ac(path, band):
    raw = rawfile.read(path)
    names = ["frequency", "pkg_vss"] + [f"{copy}_{node}" for copy in COPIES for node in NODES]
    plot = raw.plot_with(*names)
    frequency = rf.frequency_vector(plot["frequency"])

    gain = {}
    s11_db = {}
    for copy in COPIES:
        node = {name: plot[f"{copy}_{name}"] for name in NODES}
        gain[copy] = rf.gain_db(node["pad"], node["outp"], node["outn"])
        s11_db[copy] = rf.db20(rf.s11(node["gen"], node["port"]))

    outp, outn = (plot[f"pkg_{node}"] - plot["pkg_vss"] for node in ("outp", "outn"))
    imbalance = rf.imbalance_db(outp, outn)
    phase_error = rf.phase_error_deg(outp, outn)
    spot = rf.nearest_index(frequency, SPOT_FREQUENCY)
    return [
        ("gain_min_db",          rf.band_min(frequency, gain["pkg"], band, "pkg gain")),
        ("gain_max_db",          rf.band_max(frequency, gain["pkg"], band, "pkg gain")),
        ("gain_1ghz_db",         gain["pkg"][spot]),
        ("s11_max_db",           rf.band_max(frequency, s11_db["pkg"], band, "pkg S11")),
        ("package_delta_max_db", rf.band_max_gap(frequency, gain["pkg"], gain["ideal"], band)),
        ("gain_ideal_min_db",    rf.band_min(frequency, gain["ideal"], band, "ideal gain")),
        ("s11_ideal_max_db",     rf.band_max(frequency, s11_db["ideal"], band, "ideal S11")),
        ("imbalance_max_db",     rf.band_max_abs(frequency, imbalance, band, "imbalance")),
        ("phase_error_max_deg",  rf.band_max_abs(frequency, phase_error, band, "phase error")),
    ]


# ---------------------------------------------------------------- point

def measure_point(path, target, min_gain=None, max_imbalance=None):
    raw = rawfile.read(path)
    plot = raw.plot_with("frequency", "pad", "outp", "outn", "vss")
    index = rf.nearest_index(plot["frequency"], target)

    pad, outp, outn, vss = (plot[name][index:index + 1] for name in ("pad", "outp", "outn", "vss"))
    outp, outn = outp - vss, outn - vss
    gain = float(rf.gain_db(pad, outp, outn)[0])
    imbalance = float(rf.imbalance_db(outp, outn)[0])
    phase_error = float(rf.phase_error_deg(outp, outn)[0])

    figures = [
        ("gain_db",         gain),
        ("imbalance_db",    imbalance),
        ("phase_error_deg", phase_error),
    ]
    if min_gain is not None:
        passed = gain >= min_gain and abs(imbalance) <= max_imbalance
        figures.append(("passed", 1 if passed else 0))
    return figures


# ---------------------------------------------------------------- loop

def measure_loop(path, loops):
    raw = rawfile.read(path)
    figures = []
    for loop in loops:
        names = [f"{loop}_{vector}" for vector in PROBE_VECTORS]
        plot = raw.plot_with("frequency", *names)
        gain = loopgain.tian_loop_gain(*(plot[name] for name in names))
        try:
            margin = loopgain.phase_margin(plot["frequency"], gain)
        except MeasurementError as error:
            raise MeasurementError(f"loop {loop}: {error}") from None
        figures.append((f"{loop}_pm_deg", margin.margin_deg))
        if margin.crossings:
            figures.append((f"{loop}_crossover_hz", margin.frequency_hz))
        figures.append((f"{loop}_peak_gain_db", float(np.max(rf.db20(gain)))))
    return figures


# ---------------------------------------------------------------- power

def window_mean(time, values, window, name="values"):
    """Time average of a waveform over window, by the trapezoid rule on the simulator's own steps."""
    time = np.asarray(time, dtype=float).real
    values = np.asarray(values)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("time must be a vector of at least two points")
    if values.shape != time.shape:
        raise MeasurementError(f"{name} and time differ in length")
    if np.iscomplexobj(values):
        raise MeasurementError(f"{name} must be real")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name} or time holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise monotonically")
    start, stop = (float(edge) for edge in window)
    if not start < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"run {time[0]:g} to {time[-1]:g} s does not cover the window {start:g} to {stop:g} s")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values.astype(float))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def measure_power(path, enabled, disabled, decaps):
    """Power from each supply and the decap amplifier currents while enabled, and the current when disabled.

    The raw file holds time, vdd_v, vddq_v, vdd_a and vddq_a (outer supply
    levels and the currents they deliver) and NAME_a for each decap NAME.
    """
    raw = rawfile.read(path)
    plot = raw.plot_with("time", "vdd_v", "vddq_v", "vdd_a", "vddq_a", *(f"{decap}_a" for decap in decaps))
    time = plot["time"]
    vdd_mw = 1e3 * window_mean(time, plot["vdd_v"] * plot["vdd_a"], enabled, "VDD power")
    vddq_mw = 1e3 * window_mean(time, plot["vddq_v"] * plot["vddq_a"], enabled, "VDDQ power")
    figures = [("vdd_mw", vdd_mw), ("vddq_mw", vddq_mw), ("total_mw", vdd_mw + vddq_mw)]

    for decap in decaps:
        figures.append((f"{decap}_ma", 1e3 * window_mean(time, plot[f"{decap}_a"], enabled, f"{decap} current")))
    idle = window_mean(time, plot["vdd_a"] + plot["vddq_a"], disabled, "disabled current")
    figures.append(("disabled_ua", 1e6 * idle))
    return figures


# ---------------------------------------------------------------- operating points
# PSP output, figure suffix, scale, and whether units add or share the value.
# Magnitudes are given, so that a pmos reads like an nmos.

OP_QUANTITIES = (
    ("ids",   "id_ma",    1e3,  "sum"),
    ("gm",    "gm_ms",    1e3,  "sum"),
    ("gds",   "gds_ms",   1e3,  "sum"),
    ("vgs",   "vgs",      1.0,  "mean"),
    ("vds",   "vds",      1.0,  "mean"),
    ("vth",   "vth",      1.0,  "mean"),
    ("vdss",  "vdsat",    1.0,  "mean"),
    ("cgg",   "cgg_ff",   1e15, "sum"),
    ("cgs",   "cgs_ff",   1e15, "sum"),
    ("cgd",   "cgd_ff",   1e15, "sum"),
    ("cgsol", "cgsol_ff", 1e15, "sum"),
    ("cgdol", "cgdol_ff", 1e15, "sum"),
)


def measure_op(path, groups, nodes):
    """Operating point of each device from its units, and node figures as written.

    groups holds (KEY, {PSP output: [the vector of each unit]}) for every
    output of OP_QUANTITIES, with the same units under each output.
    """
    # An extracted core saves thousands of unit vectors, so they are looked
    # up in one table rather than name by name. ngspice writes a current
    # output as i(@n...[ids]), which the table also keys by its bare name.
    table = rawfile.vectors(path)
    points = {len(values) for values in table.values()}
    if points != {1}:
        raise MeasurementError(f"an operating point has one point, {path} holds {', '.join(map(str, sorted(points)))}")

    def saved(name):
        if name.lower() not in table:
            raise MeasurementError(f"{path}: no vector '{name}'")
        return float(np.real(table[name.lower()][0]))

    figures = [(node, saved(node)) for node in nodes]
    for key, vectors in groups:
        counts = {len(vectors.get(quantity, ())) for quantity, *_ in OP_QUANTITIES}
        if len(counts) != 1 or 0 in counts:
            raise MeasurementError(f"{key} does not have the same units under every quantity")
        units = counts.pop()
        figures.append((f"{key}_units", units))
        for quantity, suffix, scale, kind in OP_QUANTITIES:
            total = sum(saved(name) for name in vectors[quantity])
            value = total if kind == "sum" else total / units
            figures.append((f"{key}_{suffix}", abs(scale * value)))
    return figures


# ---------------------------------------------------------------- touchstone

def measure_touchstone(path, directory, stem, notes=(), band=DEFAULT_BAND):
    """Write the Touchstone files of a raw file of port impedances and read figures from them.

    The loaded figures put the fixture's source, DC block and mixer loads
    back, the three-port with a load on each output and the two-port with
    their series pair across its differential port.
    """
    three_port, two_port, _ = touchstone.convert(path, directory, stem, notes)
    frequency = three_port.f
    spot = rf.nearest_index(frequency, SPOT_FREQUENCY)
    load = 2j * np.pi * frequency * model.MIXER_LOAD
    block = 1 / (2j * np.pi * frequency * model.DC_BLOCK)

    gain, s11 = {}, {}
    for name, network, loads in (("three", three_port, np.stack([load, load], axis=1)),
                                 ("two", two_port, load[:, np.newaxis] / 2)):
        impedance, ratio = touchstone.loaded_response(network, loads)
        gain[name] = rf.db20(ratio)
        s11[name] = rf.db20(rf.s11_from_impedance(frequency, impedance + block))

    s = two_port.s
    return [
        ("s11_1ghz_db",           rf.db20(s[:, 0, 0])[spot]),
        ("sds21_1ghz_db",         rf.db20(s[:, 1, 0])[spot]),
        ("sdd22_1ghz_db",         rf.db20(s[:, 1, 1])[spot]),
        ("loaded_gain_1ghz_db",   gain["three"][spot]),
        ("loaded_s11_1ghz_db",    s11["three"][spot]),
        ("loaded_gain_min_db",    rf.band_min(frequency, gain["three"], band, "loaded gain")),
        ("loaded_s11_max_db",     rf.band_max(frequency, s11["three"], band, "loaded S11")),
        ("two_port_gain_1ghz_db", gain["two"][spot]),
        ("two_port_gain_min_db",  rf.band_min(frequency, gain["two"], band, "two-port gain")),
        ("two_port_s11_max_db",   rf.band_max(frequency, s11["two"], band, "two-port S11")),
    ]


# ---------------------------------------------------------------- command line

def build_parser():
    parser = _Parser(prog="python3 -m hokdec.measure", description="HOKDEC figures from ngspice raw files")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    ac = commands.add_parser("ac", help="gain, S11, package delta and balance over a band")
    ac.add_argument("file")
    ac.add_argument("--band", nargs=2, type=float, metavar=("LOW", "HIGH"), default=DEFAULT_BAND)

    point = commands.add_parser("point", help="gain and balance at one frequency")
    point.add_argument("file")
    point.add_argument("--freq", type=float, required=True)
    point.add_argument("--min-gain", type=float)
    point.add_argument("--max-imbalance", type=float)

    loop = commands.add_parser("loop", help="phase margin of Tian probe loops")
    loop.add_argument("file")
    loop.add_argument("loops", nargs="+", metavar="NAME")

    files = commands.add_parser("touchstone", help="Touchstone files from port impedances, and figures from them")
    files.add_argument("file")
    files.add_argument("--out", required=True, metavar="DIR")
    files.add_argument("--name", required=True, metavar="STEM")
    files.add_argument("--note", action="append", default=[], metavar="LINE")
    return parser


def format_value(value):
    if isinstance(value, int):
        return str(value)
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"figure is not finite ({value})")
    return f"{value:.6g}"


def main(argv=None):
    try:
        arguments = build_parser().parse_args(argv)
        if arguments.command == "ac":
            figures = measure_ac(arguments.file, tuple(arguments.band))
        elif arguments.command == "point":
            if (arguments.min_gain is None) != (arguments.max_imbalance is None):
                raise UsageError("--min-gain and --max-imbalance must be given together")
            figures = measure_point(arguments.file, arguments.freq, arguments.min_gain, arguments.max_imbalance)
        elif arguments.command == "touchstone":
            figures = measure_touchstone(arguments.file, arguments.out, arguments.name, arguments.note)
        else:
            figures = measure_loop(arguments.file, arguments.loops)
        lines = [f"{name} = {format_value(value)}" for name, value in figures]
    except (rawfile.RawFileError, UsageError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"error: {arguments.file}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
