# ============================================================================
# trim.py    Search of the IIP2 trim code
# ============================================================================

import math

import numpy as np

from hokdec import MeasurementError

CODES = range(16)
UNTRIMMED = 8
PROBE = 4


def search(residue, codes=CODES, start=UNTRIMMED, probe=PROBE):
    """(best code, {code: residue}) from a few calls of residue(code).

    residue(code) is the differential f1+f2 product over the differential
    fundamental, a complex number that the trim moves along a line. Two
    codes give that line, its closest point to zero gives the code, and the
    codes on either side of it are tried too, so a bent line costs no more
    than one step. The code with the smallest residue wins.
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
