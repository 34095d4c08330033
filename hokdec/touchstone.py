# ============================================================================
# touchstone.py    Port impedances to Touchstone files
# ============================================================================

import textwrap
from pathlib import Path

import numpy as np
import skrf

from hokdec import MeasurementError, rawfile, rf

PORTS        = ("rfin", "outp", "outn")
SINGLE_ENDED = 50.0


# ---------------------------------------------------------------- impedances

def vector_name(sensed, driven):
    """Raw vector of the voltage at port sensed for 1 A into port driven."""
    return f"z_{sensed}_{driven}"


def impedance_matrix(path, ports=PORTS):
    """Frequency and Z[point, sensed, driven] from a raw file of port impedances.

    Every pair of ports needs its vector, as vector_name names it, and the
    ports may be given in any order.
    """
    ports = [port.lower() for port in ports]
    if len(set(ports)) != len(ports):
        raise MeasurementError(f"ports {', '.join(ports)} repeat a name")
    names = [vector_name(sensed, driven) for sensed in ports for driven in ports]
    plot = rawfile.read(path).plot_with("frequency", *names)
    if not plot.complex:
        raise MeasurementError(f"{path}: plot '{plot.name}' is not complex, so it is no AC sweep")
    frequency = rf.frequency_vector(plot["frequency"])

    impedance = np.empty((frequency.size, len(ports), len(ports)), dtype=complex)
    for row, sensed in enumerate(ports):
        for column, driven in enumerate(ports):
            impedance[:, row, column] = plot[vector_name(sensed, driven)]
    return frequency, impedance


def single_ended(frequency, impedance, ports=PORTS, name="hokdec"):
    """N-port of single-ended ports, each referred to SINGLE_ENDED ohm."""
    frequency = rf.frequency_vector(frequency)
    impedance = np.asarray(impedance, dtype=complex)
    count = len(ports)
    if impedance.shape != (frequency.size, count, count):
        raise MeasurementError(f"Z has shape {impedance.shape}, where {frequency.size} points of {count} ports "
                               "are expected")
    try:
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=impedance,
                               z0=SINGLE_ENDED, name=name)
    except np.linalg.LinAlgError:
        network = None
    if network is None or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"Z gives S-parameters in {SINGLE_ENDED:g} ohm that are not finite")
    network.port_names = [port.upper() for port in ports]
    return network


# ---------------------------------------------------------------- mixed mode

def mixed_mode(network):
    """Two-port of port 1 single-ended and port 2 minus port 3 differential.

    se2gmm pairs the first two ports and leaves the third single-ended, so
    the outputs go first and the input is taken back to port 1 afterwards.
    The common mode is left in its own reference of 25 ohm.
    """
    if network.nports != 3:
        raise MeasurementError(f"a mixed-mode two-port needs three ports, not {network.nports}")
    first = [1, 2, 0]
    reordered = skrf.Network(frequency=network.frequency, s=network.s[:, first][:, :, first],
                             z0=network.z0[:, first])
    reordered.se2gmm(p=1)

    kept = [2, 0]
    source, positive, negative = network.port_names or ("1", "2", "3")
    two_port = skrf.Network(frequency=network.frequency, s=reordered.s[:, kept][:, :, kept],
                            z0=reordered.z0[:, kept], name=network.name)
    two_port.port_names = [source, f"{positive}-{negative}"]
    return two_port


# ---------------------------------------------------------------- loads

def loaded_response(network, loads):
    """Impedance into port 1 and the voltage gain to the output, with loads in place.

    loads holds the admittance across every port after the first, as one
    value or one per point. The output is port 2 of a two-port and port 2
    minus port 3 of a three-port.
    """
    if network.nports not in (2, 3):
        raise MeasurementError(f"no output is defined for {network.nports} ports")
    points = len(network.f)
    loads = np.asarray(loads, dtype=complex)
    if loads.ndim == 1:
        loads = np.broadcast_to(loads, (points, loads.size))
    if loads.shape != (points, network.nports - 1):
        raise MeasurementError(f"{network.nports - 1} load admittances are needed at each of {points} points")

    # 1 A into port 1 with each other port loaded: (1 + Z Y) V = Z I
    admittance = np.zeros((points, network.nports), dtype=complex)
    admittance[:, 1:] = loads
    impedance = network.z
    system = np.eye(network.nports) + impedance * admittance[:, np.newaxis, :]
    try:
        voltages = np.linalg.solve(system, impedance[:, :, :1])[:, :, 0]
    except np.linalg.LinAlgError:
        raise MeasurementError("the loaded network has no solution (a load resonates with a port)") from None

    output = voltages[:, 1] if network.nports == 2 else voltages[:, 1] - voltages[:, 2]
    if np.any(voltages[:, 0] == 0):
        raise MeasurementError(f"port 1 is shorted at point {int(np.argmax(voltages[:, 0] == 0))}")
    return voltages[:, 0], output / voltages[:, 0]


# ---------------------------------------------------------------- files

def write(network, directory, stem, notes=()):
    """Write network as STEM.sNp in directory, notes first, and return the path.

    Ports of one reference go out as Touchstone 1.0. Unequal references
    need the [Reference] keyword of Touchstone 2.0, which keeps the .sNp
    name.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{stem}.s{network.nports}p"
    version = "1.0" if np.all(network.z0 == network.z0[0, 0]) else "2.0"

    references = network.z0[0].real
    lines = [*notes, *(f"Port {number}: {name}, {reference:g} ohm reference"
                       for number, (name, reference) in enumerate(zip(network.port_names, references), 1))]
    copy = network.copy()
    copy.comments = "\n".join(" " + text for line in lines for text in textwrap.wrap(line, 76, subsequent_indent="  "))
    copy.write_touchstone(str(path), version=version, form="ri",
                          format_spec_freq="{:.12g}", format_spec_A="{:.9e}", format_spec_B="{:.9e}")
    return path


def convert(path, directory, stem, notes=(), ports=PORTS):
    """The three-port of a raw file and its mixed-mode two-port, each written to directory.

    The two-port's file says where its common mode is terminated, since a
    load of the user's on each output sets it otherwise.
    """
    frequency, impedance = impedance_matrix(path, ports)
    three_port = single_ended(frequency, impedance, ports, name=stem)
    two_port = mixed_mode(three_port)
    common = (f"The common mode of {two_port.port_names[1]} is terminated in {SINGLE_ENDED / 2:g} ohm, "
              f"as by {SINGLE_ENDED:g} ohm from each output to ground. Loads that set it otherwise "
              f"need {stem}.s3p.")
    written = [write(three_port, directory, stem, notes), write(two_port, directory, stem, [*notes, common])]
    return three_port, two_port, written
