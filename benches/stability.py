#!/usr/bin/env python3
# ============================================================================
# stability.py    Tian loop gains of the decap, input and bias loops
# ============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, devices  # noqa: E402

LOOPS = ("input", "decap_vdd", "decap_gnd", "bias")

# output of the OTA in the replica reference of lna_input, which every path
# of the bias loop passes
BIAS_NODE = "xinput_vgp"


class BenchError(Exception):
    pass


def cuts(found):
    """{loop: (node kept with the loop's driver, device terminals moved to the probe)}.

    The input loop is cut between the pad X and the feedback resistor RF,
    each decap loop between the amplifier output and its Miller capacitor,
    and the bias loop of lna_input between its OTA output and every gate and
    resistor that it drives. Every unit of the cut element moves.
    """
    feedback = [one for one in found if one.model == "rppd" and {one.nets["p"], one.nets["n"]} == {"rfin", "y"}]
    if not feedback:
        raise devices.NetlistError("no rppd between rfin and y to cut the input loop at")
    loops = {"input": ("rfin", [(one, "p" if one.nets["p"] == "rfin" else "n") for one in feedback])}
    for loop, rail in (("decap_vdd", "vdd"), ("decap_gnd", "vss")):
        output, units = devices.decap_output(found, rail)
        loops[loop] = (output, [(one, "p" if one.nets["p"] == output else "n") for one in units])
    driven = [(one, "g") for model in ("sg13_lv_pmos", "sg13_lv_nmos") for one in found
              if one.model == model and one.nets["g"] == BIAS_NODE]
    driven += [(one, terminal) for one in found if one.model == "rppd"
               for terminal in ("p", "n") if one.nets[terminal] == BIAS_NODE]
    if not driven:
        raise devices.NetlistError(f"nothing is driven by {BIAS_NODE} to cut the bias loop at")
    loops["bias"] = (BIAS_NODE, driven)
    return loops


def main():
    directory, header, text = bench.inputs()
    found = devices.flatten(text)

    # probes in a flat copy of the core
    probes, moved, vectors = [], {}, []
    loops = cuts(found)
    for run, loop in enumerate(LOOPS):
        node, terminals = loops[loop]
        far = f"tian_{loop}"
        probes += [f"vprobe_{loop} {node} {far} dc 0 ac {{tv_{loop}}}", f"iprobe_{loop} 0 {node} dc 0 ac {{ti_{loop}}}"]
        for one, terminal in terminals:
            moved[one.path] = {terminal: far}
        node_vector = "v(pad)" if node == "rfin" else f"v({bench.CORE}.{node})"
        for index in (1, 2):
            plot = f"ac{2 * run + index}"
            vectors.append((f"{loop}_v{index}", f"{plot}.{node_vector}"))
            vectors.append((f"{loop}_i{index}", f"{plot}.i(v.{bench.CORE}.vprobe_{loop})"))
    core = devices.flat_subcircuit(text, head=probes, moved=moved)
    # The probed copy takes the place of the netlist's own core.
    others = devices.without_subcircuit(text, "hokdec_core")

    control = ["set num_threads=1", "set filetype=ascii"]
    for loop in LOOPS:
        for tv, ti in ((1, 0), (0, 1)):
            control += [f"alterparam tv_{loop}={tv}", f"alterparam ti_{loop}={ti}", "reset", "ac dec 100 1e6 20e9",
                        f"alterparam tv_{loop}=0", f"alterparam ti_{loop}=0"]
    # every run's vectors gathered in the last plot
    control += [f"let {name} = {vector}" for name, vector in vectors]
    control.append("write stability.raw " + " ".join(name for name, _ in vectors))

    params = " ".join(f"tv_{loop}=0 ti_{loop}=0" for loop in LOOPS)
    deck = bench.deck("HOKDEC stability: Tian probes in the decap, input and bias loops", header, others + "\n" + core,
                      [f".param {params}",
                       "vgen  gen   0 dc 0",
                       "vdd   vddo  0 dc {vdd}",
                       "vddq  vddqo 0 dc {vddq}",
                       "ven   en    0 dc {vdd}",
                       "xfix  gen en vddo 0 vddqo 0 pad outp outn hokdec_fixture"], control)
    devices.simulate(directory, "stability", deck)
    if not (directory / "stability.raw").exists():
        raise BenchError(f"ngspice wrote no stability.raw; see {directory / 'stability.log'}")

    measured = subprocess.run([sys.executable, "-m", "hokdec.measure", "loop", str(directory / "stability.raw"), *LOOPS],
                              cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(measured.stdout)
    if measured.returncode:
        raise BenchError(measured.stderr.strip())


if __name__ == "__main__":
    bench.run(main, (BenchError,))
