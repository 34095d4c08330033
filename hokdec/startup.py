# ============================================================================
# startup.py    Start-up judge and current windows of the start-up bench
# ============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

US = 1e-6

# the locked corners, then the crossings run outside CI
CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_fastpass", "ff_cold",
           "ss_cold_fastpass", "ff_hot_low", "tt_vdd_low", "tt_vddq_low", "ff_cold_slowpass")
GENERATED = "# ---------------------------------------------------------------- generated"


ROLES = ("bias", "reference", "startup")


class StartupError(Exception):
    pass


def vector_name(stage, role):
    """Name of the vector that the bench writes for a stage's device in a role."""
    return {"bias": stage, "reference": f"ref_{stage}", "startup": f"su_{stage}"}[role]


@dataclass
class Finding:
    copy: str
    event: str
    stage: str
    early_ma: float
    settled_ma: float
    reason: str


# ---------------------------------------------------------------- sampling

def _sample(time, wave, at, name):
    if not time[0] <= at <= time[-1]:
        raise StartupError(f"{name}: {at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, wave))


def _vector(vectors, name):
    try:
        wave = np.asarray(vectors[name.lower()], dtype=float)
    except KeyError:
        raise StartupError(f"no vector {name} in the start-up run") from None
    if not np.all(np.isfinite(wave)):
        raise StartupError(f"vector {name} holds a value that is not finite")
    return wave


def _crossing(time, wave, level, start, stop, rising):
    """First time in [start, stop] at which wave passes level in the given sense, or None."""
    inside = (time >= start) & (time <= stop)
    index = np.flatnonzero(inside)
    if len(index) < 2:
        return None
    values = wave[index] - level
    passed = (values[:-1] < 0) & (values[1:] >= 0) if rising else (values[:-1] > 0) & (values[1:] <= 0)
    hits = np.flatnonzero(passed)
    if not len(hits):
        return None
    left, right = index[hits[0]], index[hits[0] + 1]
    share = (level - wave[left]) / (wave[right] - wave[left])
    return float(time[left] + share * (time[right] - time[left]))


# ---------------------------------------------------------------- thresholds

def thresholds(vectors, copy, plan, corner, levels, supplies):
    """VIL and VIH of one copy in volts, and the times at which its receiver output switched on a slow ramp.

    A copy with slow EN ramps is judged against the levels at which its own
    receiver output switched on them. Any other copy takes the corner's
    thresholds from the plan, scaled to its own VDD, since its EN sits at a
    rail whenever it is judged.
    """
    ramps = [event for event in copy["events"] if "from_us" in event]
    if not ramps:
        table = plan.get("threshold", {}).get(corner)
        if table is None:
            raise StartupError(f"the plan has no EN thresholds for corner {corner}")
        scale = levels["vdd"] / supplies["vdd"]
        return table["vil_v"] * scale, table["vih_v"] * scale, []

    time = _vector(vectors, "time")
    enable, output = _vector(vectors, "en"), _vector(vectors, "env")
    found, switched = {}, []
    for event in ramps:
        rising = event["edge"] == "rise"
        when = _crossing(time, output, levels["vdd"] / 2, event["from_us"] * US, event["to_us"] * US, rising)
        if when is None:
            raise StartupError(f"copy {copy['name']}: the receiver output never switched during {event['what']}")
        switched.append(when)
        found.setdefault("vih_v" if rising else "vil_v", _sample(time, enable, when, "en"))
    if set(found) != {"vil_v", "vih_v"}:
        raise StartupError(f"copy {copy['name']} needs one slow EN rise and one slow EN fall")
    if found["vil_v"] > found["vih_v"]:
        raise StartupError(f"copy {copy['name']}: VIL {found['vil_v']:.3f} V lies above VIH {found['vih_v']:.3f} V")
    return found["vil_v"], found["vih_v"], switched


# ---------------------------------------------------------------- judging

def _points(event, check):
    """(check time, time of the settled value) for each check of an event."""
    if "from_us" in event:
        count = int(np.floor((event["to_us"] - event["from_us"]) / check["sample_us"] + 1e-9)) + 1
        times = event["from_us"] + check["sample_us"] * np.arange(count)
        return [(float(when) * US, event["reference_us"] * US) for when in times]
    return [((event["at_us"] + check["early_us"]) * US, (event["at_us"] + check["settle_us"]) * US)]


def _expected(level, vil, vih, margin):
    if level >= vih + margin:
        return "on"
    if level <= vil - margin:
        return "off"
    return "either"


def stuck_stages(runs, plan, corner, supplies):
    """Judge every stage at every check of every copy against its expected state.

    Above VIH plus the margin every stage must be at its bias: inside its
    fixed window, within the tolerance of its settled value, and with its
    start-up device released. Below VIL less the margin every stage must
    carry under off_a. Inside the band the stages must agree, so once one
    of them is on, all of them are judged as on. An event with since_us
    also holds every reference above zero from then on (held_references).
    """
    check = plan["check"]
    currents = plan["current"].get(corner)
    if currents is None:
        raise StartupError(f"the plan has no current windows for corner {corner}")
    below, above = check["window"]
    findings, settled, seen = [], {}, set()

    for copy in plan["copy"]:
        name = copy["name"]
        if name not in runs:
            raise StartupError(f"no run of copy {name}")
        vectors = {key.lower(): value for key, value in runs[name].items()}
        time = _vector(vectors, "time")
        levels = {"vdd": copy.get("vdd_v", supplies["vdd"]), "vddq": copy.get("vddq_v", supplies["vddq"])}
        vil, vih, switched = thresholds(vectors, copy, plan, corner, levels, supplies)
        enable, output = _vector(vectors, "en"), _vector(vectors, "env")
        waves = {stage: {role: np.abs(_vector(vectors, vector_name(stage, role))) for role in ROLES if role in probes}
                 for stage, probes in plan["stage"].items()}

        for event in copy["events"]:
            down = set(event.get("down", []))
            for when, reference in _points(event, check):

                # A ramp sample just after the receiver switched is left to the next one.
                if "from_us" in event and any(0 <= when - at < check["early_us"] * US for at in switched):
                    continue

                # supplies where the plan puts them
                for rail, level in levels.items():
                    wave = _vector(vectors, rail)
                    for at in (when, reference):
                        volts = _sample(time, wave, at, f"{name}_{rail}")
                        if rail in down and volts > check["down_share"] * level:
                            raise StartupError(f"copy {name}: {rail} is {volts:.3f} V at {at:g} s where it should be down")
                        if rail not in down and volts < check["up_share"] * level:
                            raise StartupError(f"copy {name}: {rail} is {volts:.3f} V at {at:g} s, "
                                               f"so the plan and the deck disagree on the schedule")

                level = _sample(time, enable, when, "en")
                expected = _expected(level, vil, vih, check["margin_v"])

                # Inside the band the receiver can take a while to decide, so a
                # step there is judged one early time after its output switched.
                if expected == "either" and "at_us" in event:
                    start, early = event["at_us"] * US, check["early_us"] * US
                    crossings = [_crossing(time, output, levels["vdd"] / 2, start, reference - early, rising)
                                 for rising in (True, False)]
                    crossings = [at for at in crossings if at is not None]
                    if crossings:
                        when = max(when, max(crossings) + early)
                first = {stage: _sample(time, wave["bias"], when, stage) for stage, wave in waves.items()}
                if expected == "either":
                    expected = "on" if any(value >= check["off_a"] for value in first.values()) else "off"

                for stage, wave in waves.items():
                    key = (name, event["what"], stage)
                    if key in seen:
                        continue
                    last = _sample(time, wave["bias"], reference, stage)
                    reason = ""
                    if expected == "off":
                        if first[stage] >= check["off_a"]:
                            reason = f"carries {first[stage] * 1e6:.4g} uA with EN at {level:.3f} V, expected off"
                    else:
                        if "at_us" in event:
                            settle_level = _sample(time, enable, reference, "en")
                            if _expected(settle_level, vil, vih, check["margin_v"]) == "off":
                                raise StartupError(f"copy {name}, {event['what']}: EN falls before the settled sample")
                        low, high = below * currents[stage], above * currents[stage]
                        if not low <= first[stage] <= high:
                            reason = (f"{first[stage] * 1e3:.4g} mA outside the window {low * 1e3:.4g} to "
                                      f"{high * 1e3:.4g} mA with EN at {level:.3f} V")
                        elif abs(first[stage] - last) > event.get("tolerance", check["tolerance"]) * last:
                            reason = f"{first[stage] * 1e3:.4g} mA against {last * 1e3:.4g} mA settled"
                        elif "startup" in wave:
                            at = when if "from_us" in event else reference
                            inject = _sample(time, wave["startup"], at, stage)
                            branch = _sample(time, wave["reference"], at, stage)
                            if inject > check["startup_share"] * branch:
                                reason = f"start-up device carries {inject * 1e6:.4g} uA of a {branch * 1e6:.4g} uA branch"
                        if "at_us" in event:
                            settled.setdefault(stage, last)
                    if reason:
                        seen.add(key)
                        findings.append(Finding(name, event["what"], stage, first[stage] * 1e3, last * 1e3, reason))

            if "since_us" in event:
                for stage, reason in held_references(vectors, time, event, plan, levels, vih):
                    key = (name, event["what"], stage)
                    if key not in seen:
                        seen.add(key)
                        early, late = ((event["at_us"] + check[offset]) * US for offset in ("early_us", "settle_us"))
                        findings.append(Finding(name, event["what"], stage,
                                                _sample(time, waves[stage]["bias"], early, stage) * 1e3,
                                                _sample(time, waves[stage]["bias"], late, stage) * 1e3, reason))
    return findings, settled


def held_references(vectors, time, event, plan, levels, vih):
    """(stage, reason) for each reference that falls to zero between since_us and the event's early check.

    A reference is judged while EN lies above VIH plus the margin and the
    supply of its own block is up, and it is at zero below zero_share of its
    settled current.
    """
    check = plan["check"]
    start, stop = event["since_us"] * US, (event["at_us"] + check["early_us"]) * US
    if not start < stop:
        raise StartupError(f"{event['what']}: since_us must lie before at_us")
    settle = (event["at_us"] + check["settle_us"]) * US
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise StartupError(f"{event['what']}: the run has no points between {start:g} and {stop:g} s")
    span = time[inside]
    steps = np.diff(span)
    enable = _vector(vectors, "en")[inside]

    found = []
    for stage, probes in plan["stage"].items():
        if "reference" not in probes:
            continue
        rail = probes.get("supply", "vdd")
        if rail not in levels:
            raise StartupError(f"stage {stage}: no supply {rail}")
        wave = np.abs(_vector(vectors, vector_name(stage, "reference")))
        floor = check["zero_share"] * _sample(time, wave, settle, stage)
        enabled = (enable >= vih + check["margin_v"]) & \
                  (_vector(vectors, rail)[inside] >= check["up_share"] * levels[rail])
        zero = enabled & (wave[inside] < floor)

        if np.any(zero):
            spent = float(np.sum(steps * (zero[:-1].astype(float) + zero[1:]) / 2))
            found.append((stage, f"reference at zero for about {spent * 1e9:.3g} ns while enabled, "
                                 f"from {span[np.argmax(zero)] * 1e6:.6g} us"))
    return found


# ---------------------------------------------------------------- windows

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def logged(path):
    """The figures that a bench printed as name = number in its log, the last of each name winning."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def windows(plan_path, config, corners, out, run=subprocess.run):
    """Rewrite the generated part of the plan from the op and enable benches at each corner."""
    text = Path(plan_path).read_text()
    if GENERATED not in text:
        raise StartupError(f"{plan_path} has no line {GENERATED!r}")
    plan = tomllib.loads(text)
    command = ["signoff", "sim", str(config), "op", "enable", "--corner", ",".join(corners), "--out", str(out), "-j", "2"]
    done = run(command, capture_output=True, text=True)
    if done.returncode:
        raise StartupError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")

    lines = [text.split(GENERATED)[0] + GENERATED,
             "# Written by python3 -m hokdec.startup windows from the op and enable",
             "# benches. Currents in A, thresholds in V at the corner's supply.", ""]
    for corner in corners:
        op = logged(Path(out) / "spec" / "op" / corner / "command.log")
        enable = logged(Path(out) / "spec" / "enable" / corner / "run.log")
        lines.append(f"[current.{corner}]")
        for stage, probes in plan["stage"].items():
            if probes["op"] not in op:
                raise StartupError(f"op printed no {probes['op']} at {corner}")
            lines.append(f"{stage:<10}= {op[probes['op']] * 1e-3:.4e}")
        lines += ["", f"[threshold.{corner}]"]
        for key in ("vil_v", "vih_v"):
            if key not in enable:
                raise StartupError(f"enable printed no {key} at {corner}")
            lines.append(f"{key:<10}= {enable[key]:.4f}")
        lines.append("")
    Path(plan_path).write_text("\n".join(lines))


# ---------------------------------------------------------------- command line

def judge_main(args):
    from . import rawfile
    with open(args.plan, "rb") as handle:
        plan = tomllib.load(handle)
    runs = {copy["name"]: rawfile.vectors(Path(args.directory) / f"startup_{copy['name']}.raw") for copy in plan["copy"]}
    findings, settled = stuck_stages(runs, plan, args.corner, {"vdd": args.vdd, "vddq": args.vddq})
    for finding in findings:
        print(f"stuck: copy {finding.copy}, {finding.event}, {finding.stage}: {finding.reason}", file=sys.stderr)
    print(f"stuck_stages = {len(findings)}")
    for stage in plan["stage"]:
        if stage not in settled:
            raise StartupError(f"no event of the plan settles {stage}")
        print(f"{stage}_ma = {settled[stage] * 1e3:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hokdec.startup")
    commands = parser.add_subparsers(dest="command", required=True)
    judge = commands.add_parser("judge", help="count stuck stages in the runs of a folder")
    judge.add_argument("directory")
    judge.add_argument("--plan", required=True)
    judge.add_argument("--corner", required=True)
    judge.add_argument("--vdd", type=float, required=True)
    judge.add_argument("--vddq", type=float, required=True)
    table = commands.add_parser("windows", help="rewrite the plan's currents and thresholds")
    table.add_argument("--plan", default="benches/startup.toml")
    table.add_argument("--config", default="benches/crossings.toml")
    table.add_argument("--corners", default=",".join(CORNERS))
    table.add_argument("--out", default="build/startup-windows")
    args = parser.parse_args(argv)

    from . import MeasurementError
    try:
        if args.command == "judge":
            judge_main(args)
        else:
            windows(args.plan, args.config, args.corners.split(","), args.out)
    except (OSError, tomllib.TOMLDecodeError, KeyError, ValueError, StartupError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
