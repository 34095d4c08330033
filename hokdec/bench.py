# ============================================================================
# bench.py    Netlists and decks of the command benches
# ============================================================================

import os
import re
import sys
from pathlib import Path

from hokdec import MeasurementError, devices, measure

ROOT = Path(__file__).resolve().parent.parent
CORE = "xfix.xdut.xcore"

# steady supplies, EN high and the source at 0 V with a unit AC level
STEADY_SOURCES = """\
vgen     gen   0  dc 0 ac 1
vdd      vddo  0  dc {vdd}
vddq     vddqo 0  dc {vddq}
ven      en    0  dc {vdd}
xfix     gen en vddo 0 vddqo 0 pad outp outn hokdec_fixture
"""
ERRORS = (MeasurementError, devices.NetlistError, devices.SimulationError, KeyError, OSError)


def inputs():
    """(run folder, header, netlist) from signoff's environment.

    The netlist defines hokdec_core once: the extracted core where signoff
    gives it, else spice/hokdec_core.spice over the leaf blocks.
    """
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return directory, header, devices.core_netlist(netlist, (ROOT / "spice/hokdec_core.spice").read_text())


def fixture_params(header):
    """The header's .param lines that set a parameter the fixture defines (the trim code).

    The fixture's own default comes later in a deck and would win, so the
    header's value is stated again after it.
    """
    names = re.findall(r"(?im)^\.param\s+(\w+)\s*=", (ROOT / "benches/fixture.spice").read_text())
    return [line for line in header.splitlines()
            if re.match(rf"(?i)^\.param\s+({'|'.join(names)})\s*=", line)] if names else []


def deck(title, header, netlist, lines=(), control=()):
    """A deck of the core inside the top level and the package fixture."""
    return "\n".join([
        title,
        header,
        netlist,
        (ROOT / "spice/hokdec.spice").read_text(),
        (ROOT / "benches/fixture.spice").read_text(),
        *fixture_params(header),
        *lines,
        ".control", *control, ".endc", ".end", ""])


def let_sum(name, vectors):
    """Control lines that let NAME be the sum of VECTORS, one term a line."""
    return [f"let {name} = {vectors[0]}", *(f"let {name} = {name} + {vector}" for vector in vectors[1:])]


def report(figures):
    """Print each figure as name = value, as signoff reads them."""
    print("\n".join(f"{name} = {measure.format_value(value)}" for name, value in figures))


def run(main, errors=()):
    """Run a bench, turning a failure it knows into one error line and exit 1."""
    try:
        main()
    except (*ERRORS, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
