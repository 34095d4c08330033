#!/usr/bin/env python3
# ============================================================================
# op.py    Operating point of the main devices and nodes
# ============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, devices, measure  # noqa: E402


def main():
    directory, header, text = bench.inputs()
    found = devices.flatten(text)
    chosen = devices.main_devices(found)

    # nodes
    control = ["set num_threads=1", "set filetype=ascii", "op",
               "let x_v = v(pad) - v(xfix.vss)",
               f"let y_v = {devices.voltage(text, 'y', bench.CORE)} - v(xfix.vss)",
               "let outp_v = v(outp) - v(xfix.vss)",
               "let outn_v = v(outn) - v(xfix.vss)"]
    saved = ["v(pad)", "v(xfix.vss)", "v(xfix.vssq)", devices.voltage(text, "y", bench.CORE), "v(outp)", "v(outn)",
             "i(vdd)", "i(vddq)"]
    nodes = ["x_v", "y_v", "outp_v", "outn_v"]
    for decap in ("vdd", "vss"):
        output, _ = devices.decap_output(found, decap)
        saved.append(devices.voltage(text, output, bench.CORE))
        control.append(f"let out_{decap}_v = {saved[-1]} - v(xfix.vssq)")
        nodes.append(f"out_{decap}_v")
    control += ["let supply_ma = -1000*i(vdd)", "let quiet_ma = -1000*i(vddq)", "write op.raw all"]
    nodes += ["supply_ma", "quiet_ma"]

    # Every unit's outputs are saved and summed afterwards, because thousands
    # of let lines take longer than the operating point itself.
    groups = [(key, {quantity: [devices.probe(one, bench.CORE, quantity) for one in units]
                     for quantity, *_ in measure.OP_QUANTITIES}) for key, units in chosen.items()]
    saved += [vector for _, vectors in groups for units in vectors.values() for vector in units]

    deck = bench.deck("HOKDEC op: operating point of every block", header, text,
                      [bench.STEADY_SOURCES, *(f".save {vector}" for vector in saved)], control)
    devices.simulate(directory, "op", deck)

    figures = measure.measure_op(directory / "op.raw", groups, nodes)
    bench.report(figures)


if __name__ == "__main__":
    bench.run(main)
