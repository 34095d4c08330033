# ============================================================================
# trim.py    Search of the IIP2 trim code
# ============================================================================

import math
import re

import numpy as np

from hokdec import MeasurementError, model, smallsignal

CODES     = range(16)
UNTRIMMED = 8
PROBE     = 4

# production test conditions for the choice of code
TEST_TEMPERATURE = 27.0
TEST_SUPPLY      = 1.2


def search(residue, codes=CODES, start=UNTRIMMED, probe=PROBE):
    """(best code, {code: residue}) from a few calls of residue(code).

    residue(code) is a complex number that the code moves along a nearly
    straight line. Two codes give the line, and its closest approach to
    zero gives a guess. The guess and the codes on either side of it are
    tried as well, so a bent line costs no more than one step, and the
    smallest residue found wins.
    """
    codes = list(codes)
    if start not in codes or start + probe not in codes:
        raise MeasurementError(f"codes {start} and {start + probe} must both be trim codes")
    found = {}

    def at(code):
        if code not in found:
            value = complex(residue(code))
            if not np.isfinite(value):
                raise MeasurementError(f"the residue at code {code} is not finite")
            found[code] = value
        return found[code]

    slope = (at(start + probe) - at(start)) / probe
    if abs(slope) == 0:
        return start, found
    step = -(np.conj(slope) * at(start)).real / abs(slope) ** 2
    guess = min(max(start + math.floor(step + 0.5), codes[0]), codes[-1])
    for code in (guess - 1, guess, guess + 1):
        if code in codes:
            at(code)
    best = min(found, key=lambda code: abs(found[code]))
    return best, found


def header_at(header, code, temperature=None, supply=None):
    """The sample's header at one trim code, and at another temperature and supply if given.

    The process, the passives' corners and the mismatch seed are kept, so
    the code is chosen on the very sample that is judged with it.
    """
    replaced = {"temp": 0, "vdd": 0, "vddq": 0}
    lines = []
    for line in header.splitlines():
        if re.match(r"(?i)^\.param\s+trim\s*=", line):
            continue
        if re.match(r"(?i)^\.temp\b", line):
            replaced["temp"] += 1
            if temperature is not None:
                line = f".temp {temperature:g}"
        for name in ("vdd", "vddq"):
            if re.match(rf"(?i)^\.param\s+{name}\s*=", line):
                replaced[name] += 1
                if supply is not None:
                    line = f".param {name}={supply:g}"
        lines.append(line)
    missing = [name for name, count in replaced.items() if count != 1]
    if missing:
        raise MeasurementError(f"the header does not set {', '.join(missing)} exactly once")
    return "\n".join([*lines, f".param trim={code}", ""])


def products(directory, header, text, temperature):
    """(second-order products, network) of the model at the header's operating point."""
    directory.mkdir(parents=True, exist_ok=True)
    network = model.build(smallsignal.extract(directory, header, text, temperature, transistors=False))
    return model.second_order(network), network


def choose(directory, header, text, evaluate=products):
    """(code, {code: residue}) of the sample in header, searched on the model at the test conditions."""
    def residue(code):
        test = header_at(header, code, TEST_TEMPERATURE, TEST_SUPPLY)
        return evaluate(directory / f"test_{code}", test, text, TEST_TEMPERATURE)[0].residue

    return search(residue)
