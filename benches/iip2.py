#!/usr/bin/env python3
# ============================================================================
# iip2.py    Model IIP2 of one mismatch sample
# ============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, model, smallsignal  # noqa: E402

TARGET_DBM = 30.0


def main():
    directory, header, text = bench.inputs()
    parameters = smallsignal.extract(directory, header, text, float(os.environ["SIGNOFF_TEMP"]), transistors=False)
    network = model.build(parameters)
    products = model.second_order(network)
    at = model.response(network, [model.TONES[0]])
    bench.report([
        ("iip2_dbm",              products.iip2_dbm),
        ("iip2_at_least_30dbm",   int(products.iip2_dbm >= TARGET_DBM)),
        ("im2_outp_over_outn_db", products.outp_over_outn_db),
        ("imbalance_db",          float(at.imbalance_db[0])),
        ("phase_error_deg",       float(at.phase_error_deg[0])),
    ])


if __name__ == "__main__":
    bench.run(main)
