#!/usr/bin/env python3
# ============================================================================
# iip2.py    Model IIP2 of one mismatch sample, trimmed and untrimmed
# ============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, model, trim  # noqa: E402

TARGET_DBM = 30.0


def main():
    directory, header, text = bench.inputs()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    found = {}

    # At the typical corner the test conditions are the corner's own, so the
    # same header comes up twice and is simulated once.
    def products(folder, sample_header, text, sample_temperature):
        if sample_header not in found:
            found[sample_header] = trim.products(folder, sample_header, text, sample_temperature)
        return found[sample_header]

    code, tried = trim.choose(directory, header, text, products)

    # judged at the row's corner
    untrimmed, _ = products(directory / "corner_untrimmed", trim.header_at(header, trim.UNTRIMMED), text, temperature)
    trimmed, network = products(directory / f"corner_{code}", trim.header_at(header, code), text, temperature)
    at = model.response(network, [model.TONES[0]])
    bench.report([
        ("iip2_dbm",                 trimmed.iip2_dbm),
        ("iip2_at_least_30dbm",      int(trimmed.iip2_dbm >= TARGET_DBM)),
        ("iip2_untrimmed_dbm",       untrimmed.iip2_dbm),
        ("untrimmed_at_least_30dbm", int(untrimmed.iip2_dbm >= TARGET_DBM)),
        ("trim_code",                code),
        ("codes_tried",              len(tried)),
        ("im2_outp_over_outn_db",    trimmed.outp_over_outn_db),
        ("imbalance_db",             float(at.imbalance_db[0])),
        ("phase_error_deg",          float(at.phase_error_deg[0])),
    ])


if __name__ == "__main__":
    bench.run(main)
