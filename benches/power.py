#!/usr/bin/env python3
# ============================================================================
# power.py    Total power, decap currents and EN-low current
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, devices, measure  # noqa: E402

DECAPS = (("decap_vdd", "vdd"), ("decap_vss", "vss"))

# supplies up in 2 us, EN low from 12 us
ENABLED = (8e-6, 12e-6)
DISABLED = (18e-6, 20e-6)
SOURCES = """\
vdd      vddo  0  pwl(0 0 1n 0 2u {vdd})
vddq     vddqo 0  pwl(0 0 1n 0 2u {vddq})
ven      en    0  pwl(0 0 1n 0 2u {vdd} 12u {vdd} 12.001u 0)
xfix     0 en vddo 0 vddqo 0 pad outp outn hokdec_fixture
"""


def amplifier_probes(found):
    """{decap: probes of every unit of its amplifier nmos}."""
    probes = {}
    for decap, rail in DECAPS:
        output, _ = devices.decap_output(found, rail)
        units = devices.widest(found, "sg13_lv_nmos", d=output, s="vssq")
        probes[decap] = [devices.probe(one, bench.CORE) for one in units]
    return probes


def main():
    directory, header, text = bench.inputs()
    probes = amplifier_probes(devices.flatten(text))

    saved = ["i(vdd) i(vddq) v(vddo) v(vddqo)", *(vector for units in probes.values() for vector in units)]
    control = ["set num_threads=1", "set filetype=ascii", "tran 10n 20u",
               "let vdd_v = v(vddo)", "let vddq_v = v(vddqo)", "let vdd_a = -i(vdd)", "let vddq_a = -i(vddq)"]
    for decap, units in probes.items():
        control += bench.let_sum(f"{decap}_a", units)
    control.append("write power.raw vdd_v vddq_v vdd_a vddq_a " + " ".join(f"{decap}_a" for decap, _ in DECAPS))

    deck = bench.deck("HOKDEC power: both supplies in transient after start-up, then disabled", header, text,
                      [SOURCES, *(f".save {vector}" for vector in saved)], control)
    devices.simulate(directory, "power", deck)

    figures = measure.measure_power(directory / "power.raw", ENABLED, DISABLED, [decap for decap, _ in DECAPS])
    bench.report(figures)


if __name__ == "__main__":
    bench.run(main)
