#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py    Parallel MOS fingers of an extracted netlist merged
# ============================================================================
#
# Fingers of one model with the same gate, bulk, drain and source pair and
# the same length become one device: w, ng and the junction areas and
# perimeters add up. Drain and source may be swapped between fingers, and
# each finger's areas then follow its nets. The merged source is the bulk
# net where one of the pair is the bulk, else the side that most fingers
# give it, so that benches which find a device by its source still do.
# Every other line is copied.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
ADDED = ("w", "ng", "ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


# ---------------------------------------------------------------- numbers

def value(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    suffix = (match[2] or "").lower()
    return float(match[1]) * SUFFIXES.get(suffix, 1.0), suffix


def spice(number, suffix):
    scale = SUFFIXES.get(suffix, 1.0)
    return f"{number / scale:.10g}{suffix}"


# ---------------------------------------------------------------- reading

def cards(text):
    """(line number, text) of each card, with continuation lines joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][1].lstrip().startswith(("*", ".")):
                raise NetlistError(f"line {number}: continuation of nothing: {stripped!r}")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, line.rstrip()))
    return joined


def mos_card(number, words):
    """The parts of a MOS instance line, or None for any other instance."""
    positional = [word for word in words if "=" not in word]
    model = positional[-1].lower() if len(positional) > 1 else ""
    if model not in MOS_MODELS:
        return None
    where = f"line {number} ({words[0]})"
    nodes = positional[1:-1]
    if len(nodes) != 4 or positional != words[:len(positional)]:
        raise NetlistError(f"{where}: a {model} needs four nodes before its parameters, got {' '.join(words[1:])!r}")
    params = {}
    for word in words[len(positional):]:
        key, _, text = word.partition("=")
        if not key or not text:
            raise NetlistError(f"{where}: garbled parameter {word!r}")
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    numbers = {key: value(params[key], where) for key in (*ADDED, "m", "l") if key in params}
    return {"name": words[0], "model": positional[-1], "nodes": nodes, "params": params, "numbers": numbers}


# ---------------------------------------------------------------- merging

def merge(text, sources=None):
    """Merged netlist text and the MOS device counts before and after.

    sources, from schematic_sources, sets the orientation of each merged
    device that the schematic holds.
    """
    output, groups, before = [], {}, 0
    inside = False
    for number, line in cards(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if not words or head.startswith("*"):
            output.append(line)
            continue
        if head == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside a subcircuit")
            inside, groups = True, {}
            output.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            inside = False
            output.append(line)
            continue
        if head.startswith("."):
            output.append(line)
            continue
        if not inside:
            raise NetlistError(f"line {number}: element {words[0]} outside a subcircuit")
        if head[0] in "crlx" and len(words) < 4:
            raise NetlistError(f"line {number}: element with too few fields: {line.strip()!r}")
        device = mos_card(number, words) if head[0] == "x" else None
        if device is None:
            output.append(line)
            continue

        before += 1
        drain, gate, source, bulk = device["nodes"]
        others = tuple(sorted((key, text) for key, text in device["params"].items() if key not in (*ADDED, "m", "l")))
        key = (device["model"].lower(), gate, bulk, frozenset((drain, source)), device["numbers"]["l"][0], others)
        if key not in groups:
            groups[key] = {"first": device, "fingers": []}
            output.append(groups[key])
        groups[key]["fingers"].append(device)
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    if before == 0:
        raise NetlistError("the netlist holds no MOS device")

    after = sum(1 for item in output if isinstance(item, dict))
    lines = [item if isinstance(item, str) else merged_line(item, sources) for item in output]
    return "\n".join(lines) + "\n", before, after


def schematic_sources(text):
    """{(model, gate, channel nets): source net} of each MOS of the schematic core.

    An extraction names drain and source of each finger at random, while
    the benches find devices by their source as drawn in the schematic.
    Where two schematic devices share model, gate and channel nets but not
    their source, none is taken.
    """
    from hokdec import devices

    sources = {}
    for one in devices.flatten(text):
        if one.model in MOS_MODELS:
            key = (one.model, one.nets["g"], frozenset((one.nets["d"], one.nets["s"])))
            sources.setdefault(key, set()).add(one.nets["s"])
    return {key: nets.pop() for key, nets in sources.items() if len(nets) == 1}


def orientation(fingers, sources=None):
    """(drain, source) of the merged device."""
    drain, gate, source, bulk = fingers[0]["nodes"]
    wanted = (sources or {}).get((fingers[0]["model"].lower(), gate.lower(), frozenset((drain.lower(), source.lower()))))
    if wanted is not None:
        return (source, drain) if drain.lower() == wanted else (drain, source)
    if source == bulk or drain == bulk:
        return (source, drain) if drain == bulk else (drain, source)
    kept = sum(1 for finger in fingers if finger["nodes"][0] == drain)
    return (drain, source) if 2 * kept >= len(fingers) else (source, drain)


def merged_line(group, sources=None):
    first = group["first"]
    _, gate, _, bulk = first["nodes"]
    drain, source = orientation(group["fingers"], sources)
    totals = {key: 0.0 for key in ADDED}
    for finger in group["fingers"]:
        numbers = finger["numbers"]
        count = numbers["m"][0] if "m" in numbers else 1.0
        swapped = finger["nodes"][0] != drain
        for key in ADDED:
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
            if key == "ng":
                totals[key] += count * (numbers["ng"][0] if "ng" in numbers else 1.0)
            elif own in numbers:
                totals[key] += count * numbers[own][0]
    words = [first["name"], drain, gate, source, bulk, first["model"]]
    for key, text in first["params"].items():
        if key == "m":
            continue
        if key in ADDED:
            words.append(f"{key}={spice(totals[key], first['numbers'][key][1])}")
        else:
            words.append(f"{key}={text}")
    if "ng" not in first["params"]:
        words.append(f"ng={totals['ng']:.0f}")
    return " ".join(words)


# ---------------------------------------------------------------- command line

def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [SCHEMATIC.spice]", file=sys.stderr)
        return 2
    source, target, *schematic = map(Path, arguments)
    try:
        sources = schematic_sources(schematic[0].read_text()) if schematic else None
        text, before, after = merge(source.read_text(), sources)
    except (NetlistError, ValueError, OSError, UnicodeDecodeError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"{source}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
