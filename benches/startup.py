#!/usr/bin/env python3
# ============================================================================
# startup.py    Start-up of every self-biased block after ramps and EN
# ============================================================================

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hokdec import bench, devices, startup  # noqa: E402

PLAN = ROOT / "benches/startup.toml"

# SG13G2 runs can stop with 'timestep too small' when the whole IP switches
# at once. Such a run is repeated with a smaller maximum step, and fails
# only if every step here fails.
STEPS_US = (1.0, 0.7, 0.5, 0.3, 0.2, 0.1)


def volts(value, level):
    """A PWL level in volts from a share of level, or from a table {v = volts}."""
    if isinstance(value, dict):
        return float(value["v"])
    return float(value) * level


def pwl(points, level, extra=()):
    """A PWL source value from (time in us, level) points, with more corners at the times in extra."""
    times = np.array([time for time, _ in points], dtype=float)
    levels = np.array([volts(value, level) for _, value in points])
    if np.any(np.diff(times) <= 0):
        raise startup.StartupError(f"PWL times do not rise: {points}")
    merged = np.union1d(times, [time for time in extra if times[0] < time < times[-1]])
    values = np.interp(merged, times, levels)
    return "pwl(" + " ".join(f"{time:.9g}u {value:.6g}" for time, value in zip(merged, values)) + ")"


def checks(copy, check):
    """Every time in us at which the judge samples a copy."""
    times = []
    for event in copy["events"]:
        if "from_us" in event:
            times += list(np.arange(event["from_us"], event["to_us"] + 1e-9, check["sample_us"]))
            times.append(event["reference_us"])
        else:
            times += [event["at_us"] + check["early_us"], event["at_us"] + check["settle_us"]]
        if "since_us" in event:
            times += list(np.arange(event["since_us"], event["at_us"] + check["early_us"], check["zero_step_us"]))
    return times


def probes(found, plan):
    """{vector name: ngspice vectors to sum} for every device that the plan names."""
    chosen = {}
    for stage, roles in plan["stage"].items():
        for role in startup.ROLES:
            if role in roles:
                nets = dict(roles[role])
                units = devices.select(found, nets.pop("model"), **nets)
                chosen[startup.vector_name(stage, role)] = units
    return chosen


def deck(copy, plan, header, text, chosen, supplies, step):
    name = copy["name"]
    core = f"x{name}.xdut.xcore"
    levels = {"vdd": copy.get("vdd_v", supplies["vdd"]), "vddq": copy.get("vddq_v", supplies["vddq"])}
    times = checks(copy, plan["check"])
    stop = max(times) + 0.1

    # Every check time is a corner of the EN source, so the run has a point there.
    sources = [
        f"vdd_{name}  vddo_{name}  0 {pwl(copy['vdd'], levels['vdd'])}",
        f"vddq_{name} vddqo_{name} 0 {pwl(copy['vddq'], levels['vddq'])}",
        f"ven_{name}  en_{name}    0 {pwl(copy['en'], levels['vdd'], times)}",
        f"x{name} 0 en_{name} vddo_{name} 0 vddqo_{name} 0 pad_{name} outp_{name} outn_{name} hokdec_fixture",
    ]
    env = devices.voltage(text, "env", core)
    saves = [f"v(x{name}.vdd)", f"v(x{name}.vss)", f"v(x{name}.vddq)", f"v(x{name}.vssq)", f"v(en_{name})", env]
    control = ["set num_threads=1", "set filetype=ascii", f"tran {step:g}u {stop:.6g}u 0 {step:g}u",
               f"let vdd = v(x{name}.vdd) - v(x{name}.vss)",
               f"let vddq = v(x{name}.vddq) - v(x{name}.vssq)",
               f"let en = v(en_{name}) - v(x{name}.vss)",
               f"let env = {env} - v(x{name}.vss)"]
    for vector, units in chosen.items():
        paths = [devices.probe(unit, core) for unit in units]
        saves += paths
        control += bench.let_sum(vector, paths)
    control.append(f"write startup_{name}.raw vdd vddq en env {' '.join(chosen)}")

    return bench.deck(f"HOKDEC startup: copy {name}", header, text,
                      [*sources, *(f".save {save}" for save in saves)], control)


def main():
    directory, header, text = bench.inputs()
    supplies = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vddq": float(os.environ["SIGNOFF_VDDQ"])}
    with open(PLAN, "rb") as handle:
        plan = tomllib.load(handle)

    chosen = probes(devices.flatten(text), plan)
    for copy in plan["copy"]:
        name = f"startup_{copy['name']}"
        for step in STEPS_US:
            try:
                devices.simulate(directory, name, deck(copy, plan, header, text, chosen, supplies, step))
                break
            except devices.SimulationError:
                log = (directory / f"{name}.log").read_text()
                if "Timestep too small" not in log or step == STEPS_US[-1]:
                    raise
                print(f"note: copy {copy['name']} stopped on a small timestep with {step:g} us steps", file=sys.stderr)

    status = startup.main(["judge", str(directory), "--plan", str(PLAN), "--corner", os.environ["SIGNOFF_CORNER"],
                           "--vdd", str(supplies["vdd"]), "--vddq", str(supplies["vddq"])])
    sys.exit(status)


if __name__ == "__main__":
    bench.run(main, (startup.StartupError,))
