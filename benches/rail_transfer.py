#!/usr/bin/env python3
# ============================================================================
# rail_transfer.py    Supply bench with and without the decaps
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, devices, startup  # noqa: E402

DECAPS = ("xdecap_vdd", "xdecap_vss")
CASES = {"with_decaps": False, "without_decaps": True}


class BenchError(Exception):
    pass


def supply_deck():
    """Element lines and control lines of benches/supply.sp, without its includes."""
    lines, control, inside = [], [], False
    for line in (ROOT / "benches/supply.sp").read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif word == ".end" or word.startswith(".include"):
            continue
        else:
            (control if inside else lines).append(line)
    if not control:
        raise BenchError("benches/supply.sp has no control block")
    return lines, control


def renamed(control, name):
    """Control lines that write NAME.raw in place of supply.raw."""
    written = [re.sub(r"^(\s*write\s+)supply\.raw\b", rf"\g<1>{name}.raw", line) for line in control]
    if sum(old != new for old, new in zip(control, written)) != 1:
        raise BenchError("benches/supply.sp does not write supply.raw exactly once")
    return written


def main():
    directory, header, netlist = bench.inputs()
    lines, control = supply_deck()

    figures = []
    for name, stripped in CASES.items():
        text = devices.without_instances(netlist, DECAPS) if stripped else netlist
        deck = bench.deck(f"HOKDEC rail transfer {name.replace('_', ' ')}", header, text,
                          lines, renamed(control, name))
        devices.simulate(directory, name, deck)
        printed = startup.logged(directory / f"{name}.log")
        if "peak_db" not in printed:
            raise BenchError(f"{name}: ngspice printed no peak_db")
        figures.append((f"{name}_peak_db", printed["peak_db"]))
    bench.report(figures)


if __name__ == "__main__":
    bench.run(main, (BenchError, startup.StartupError))
