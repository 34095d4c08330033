# ============================================================================
# devices.py    Kit devices of the core, found by their nets
# ============================================================================

import ast
import math
import operator
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

# ---------------------------------------------------------------- kit devices
# Kit devices are X instances of subcircuits that live in the kit's model
# files, so the text never defines them and they stay leaves.

MOS_TERMINALS = ("d", "g", "s", "b")
KIT_TERMINALS = {
    "sg13_lv_nmos": MOS_TERMINALS,
    "sg13_lv_pmos": MOS_TERMINALS,
    "sg13_hv_nmos": MOS_TERMINALS,
    "sg13_hv_pmos": MOS_TERMINALS,
    "rppd":         ("p", "n", "b"),
    "rsil":         ("p", "n", "b"),
    "rhigh":        ("p", "n", "b"),
    "cap_cmim":     ("p", "n"),
    "cap_rfcmim":   ("p", "n", "b"),
}
SIZES = ("w", "l", "ng")

# ideal elements and how many nodes each has
IDEAL_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4}

GROUND = {"0", "gnd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


class NetlistError(ValueError):
    """A netlist that can't be read or holds no device asked for."""


class SimulationError(RuntimeError):
    """An ngspice run that failed."""


@dataclass
class Device:
    path: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)

    @property
    def width(self):
        return self.params.get("w", 0.0)


@dataclass
class _Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list


@dataclass
class _Leaf:
    name: str
    kind: str
    nodes: list
    model: str
    params: dict
    rest: object


# ---------------------------------------------------------------- reading

def number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _evaluate(text, scope):
    """A parameter value: a number, a name in scope, or braced arithmetic of those."""
    text = text.strip().strip("'\"")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    plain = number(text)
    if plain is not None:
        return plain
    if text in scope:
        return scope[text]
    try:
        tree = ast.parse(re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])\b",
                                lambda match: repr(number(match[0])), text), mode="eval")
    except SyntaxError:
        return None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in scope and scope[node.id] is not None:
            return scope[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(text)

    try:
        return walk(tree)
    except (ValueError, ZeroDivisionError):
        return None


def _cards(text):
    """Lines with comments dropped and continuations joined, in lower case."""
    cards = []
    for number_, line in enumerate(text.lower().split("\n"), 1):
        line = re.split(r"\s[;$]", line.rstrip(), maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number_} continues nothing: {line.strip()!r}")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:])
            continue
        cards.append((number_, stripped))
    return cards


def _assignments(words):
    """Split words into (positional words, {key: value text}), with spaces around '=' allowed."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(words))
    positional, values = [], {}
    for word in joined.split():
        if word == "params:":
            continue
        key, equals, value = word.partition("=")
        if equals:
            if not key or not value:
                raise NetlistError(f"garbled parameter {word!r}")
            values[key] = value
        elif values:
            raise NetlistError(f"word {word!r} after the parameters")
        else:
            positional.append(word)
    return positional, values


def _parse(text):
    if not isinstance(text, str) or not text.strip():
        raise NetlistError("the netlist is empty")
    subcircuits, globals_, current = {}, set(GROUND), None
    for line_number, card in _cards(text):
        words = card.split()
        head = words[0]
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {line_number}: .subckt inside {current.name}")
            positional, defaults = _assignments(words[1:])
            if not positional:
                raise NetlistError(f"line {line_number}: .subckt without a name")
            current = _Subcircuit(positional[0], positional[1:], defaults, [])
            if current.name in subcircuits:
                raise NetlistError(f"subcircuit {current.name} is defined twice")
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {line_number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"line {line_number}: .ends {words[1]} closes {current.name}")
            subcircuits[current.name] = current
            current = None
        elif head == ".global":
            globals_.update(words[1:])
        elif head.startswith("."):
            continue
        elif current is not None:
            current.lines.append((line_number, words))
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits, globals_


# ---------------------------------------------------------------- flattening

def _leaves(text, top):
    subcircuits, globals_ = _parse(text)
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the netlist")

    leaves, places = [], {}

    def expand(name, path, nets, scope, stack):
        if name in stack:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        part = subcircuits[name]

        def net(node):
            if node in nets:
                return nets[node]
            if node in globals_:
                return "0" if node in GROUND else node
            flat = "_".join([*path, node])
            places.setdefault(flat, ".".join([*path, node]))
            return flat

        for line_number, words in part.lines:
            name_ = words[0]
            kind = name_[0]
            where = f"{part.name}, line {line_number}"
            if kind == "x":
                positional, values = _assignments(words[1:])
                if len(positional) < 2:
                    raise NetlistError(f"{where}: instance {name_} names no subcircuit")
                *nodes, model = positional
                inner_scope = dict(scope)
                if model in subcircuits:
                    child = subcircuits[model]
                    if len(nodes) != len(child.ports):
                        raise NetlistError(f"{where}: {name_} has {len(nodes)} nodes, {model} has {len(child.ports)} ports")
                    inner_scope = {key: _evaluate(value, scope) for key, value in child.defaults.items()}
                    inner_scope.update({key: _evaluate(value, scope) for key, value in values.items()})
                    expand(model, [*path, name_], dict(zip(child.ports, map(net, nodes))), inner_scope, stack | {name})
                    continue
                if model not in KIT_TERMINALS:
                    raise NetlistError(f"{where}: {name_} instantiates {model}, which is neither defined nor a kit device")
                if len(nodes) != len(KIT_TERMINALS[model]):
                    raise NetlistError(f"{where}: {name_} has {len(nodes)} nodes, {model} has {len(KIT_TERMINALS[model])}")
                params = {key: _evaluate(value, scope) for key, value in values.items()}
                leaves.append(_Leaf(".".join([*path, name_]), "x", [net(node) for node in nodes], model, params, values))
            elif kind in IDEAL_NODES:
                count = IDEAL_NODES[kind]
                if len(words) < count + 1:
                    raise NetlistError(f"{where}: {name_} needs {count} nodes")
                nodes = [net(node) for node in words[1:count + 1]]
                leaves.append(_Leaf(".".join([*path, name_]), kind, nodes, "", {}, words[count + 1:]))
            else:
                raise NetlistError(f"{where}: element {name_} is of a kind that can't be flattened")

    defaults = {key: _evaluate(value, {}) for key, value in subcircuits[top].defaults.items()}
    expand(top, [], {port: port for port in subcircuits[top].ports}, defaults, frozenset())
    return subcircuits[top].ports, leaves, places


def flatten(text, top="hokdec_core"):
    """Every kit device below top, with its path, model, terminal nets and sizes."""
    _, leaves, _ = _leaves(text, top)
    devices = []
    for leaf in leaves:
        if leaf.kind != "x":
            continue
        params = {key: leaf.params[key] for key in SIZES if key in leaf.params}
        broken = [key for key, value in params.items() if value is None]
        if broken:
            raise NetlistError(f"{leaf.name}: {', '.join(broken)} is not a number")
        devices.append(Device(leaf.name, leaf.model, dict(zip(KIT_TERMINALS[leaf.model], leaf.nodes)), params))
    if not devices:
        raise NetlistError(f"{top} holds no kit device")
    return devices


def flat_subcircuit(text, top="hokdec_core", name=None, head=(), moved=None):
    """Top as one flat subcircuit, under its own name unless another is given.

    Element names are their instance paths joined with '_', behind their
    kind letter where that is not already first. head goes in front of the
    elements (probes), and moved maps a device path to {terminal: new net}.
    """
    ports, leaves, _ = _leaves(text, top)
    moved = {path.lower(): terminals for path, terminals in (moved or {}).items()}
    unknown = set(moved) - {leaf.name for leaf in leaves if leaf.kind == "x"}
    if unknown:
        raise NetlistError(f"no kit device {', '.join(sorted(unknown))} in {top} to move")
    body = [".subckt " + " ".join([name or top.lower(), *ports]), *head]
    for leaf in leaves:
        element = leaf.name.replace(".", "_")
        if element[0] != leaf.kind:
            element = leaf.kind + "_" + element
        if leaf.kind != "x":
            body.append(" ".join([element, *leaf.nodes, *leaf.rest]))
            continue
        nodes = list(leaf.nodes)
        for terminal, net in moved.get(leaf.name, {}).items():
            if terminal not in KIT_TERMINALS[leaf.model]:
                raise NetlistError(f"{leaf.name} is a {leaf.model}, which has no terminal {terminal}")
            nodes[KIT_TERMINALS[leaf.model].index(terminal)] = net.lower()
        # A value that names a global parameter is left for ngspice.
        values = [f"{key}={leaf.rest[key] if value is None else format(value, '.9g')}" for key, value in leaf.params.items()]
        body.append(" ".join([element, *nodes, leaf.model, *values]))
    body.append(f".ends {name or top.lower()}")
    return "\n".join(body) + "\n"


def capacitors(text, top="hokdec_core"):
    """Every ideal capacitor below top (wire loads), as (net, net, farads)."""
    wires = [leaf for leaf in _leaves(text, top)[1] if leaf.kind == "c"]
    unread = [leaf.name for leaf in wires if not leaf.rest or number(leaf.rest[0]) is None]
    if unread:
        raise NetlistError(f"capacitor {unread[0]} has no value that can be read")
    return [(leaf.nodes[0], leaf.nodes[1], number(leaf.rest[0])) for leaf in wires]


def voltage(text, net, prefix, top="hokdec_core"):
    """The ngspice vector of a net of top, named as flatten names it, inside the instance prefix."""
    ports, leaves, places = _leaves(text, top)
    net = net.lower()
    if net in ports:
        raise NetlistError(f"{net} is a port of {top}: probe it where it is a node")
    if net not in places:
        raise NetlistError(f"{top} has no net {net}")
    return f"v({'.'.join(part for part in (prefix.strip('.'), places[net]) if part)})"


def without_subcircuit(text, name):
    """Text with the definition of subcircuit name taken out."""
    pattern = rf"(?ims)^[ \t]*\.subckt\s+{re.escape(name)}\b.*?^[ \t]*\.ends\b[^\n]*\n?"
    stripped, found = re.subn(pattern, "", text)
    if found != 1:
        raise NetlistError(f"{found} definitions of {name} in the netlist")
    return stripped


def without_instances(text, names, subcircuit="hokdec_core"):
    """Text with the instance lines names taken out of one subcircuit's definition."""
    pattern = rf"(?ims)^[ \t]*\.subckt\s+{re.escape(subcircuit)}\b.*?^[ \t]*\.ends\b[^\n]*\n?"
    bodies = list(re.finditer(pattern, text))
    if len(bodies) != 1:
        raise NetlistError(f"{len(bodies)} definitions of {subcircuit} in the netlist")
    body = bodies[0][0]
    for name in names:
        line = rf"(?im)^[ \t]*{re.escape(name)}[ \t]+[^\n]*\n(?:[ \t]*\+[^\n]*\n)*"
        body, found = re.subn(line, "", body)
        if found != 1:
            raise NetlistError(f"{found} instances {name} in {subcircuit}")
    start, stop = bodies[0].span()
    return text[:start] + body + text[stop:]


# ---------------------------------------------------------------- finding devices

def select(devices, model, **nets):
    """All units of model whose terminals sit on the nets given (d, g, s, b or p, n, b)."""
    model = model.lower()
    wanted = {key.lower(): str(value).lower() for key, value in nets.items()}
    found = [one for one in devices if one.model == model
             and all(one.nets.get(key) == value for key, value in wanted.items())]
    if not found:
        terms = ", ".join(f"{key}={value}" for key, value in wanted.items())
        raise NetlistError(f"no {model} with {terms or 'any nets'}")
    return found


def widest(devices, model, **nets):
    """The units of the widest group among those select finds, grouped by their terminal nets.

    A main device and a small helper (an enable switch, a start-up device)
    can share drain and source, so the one with most width is the device.
    """
    groups = {}
    for one in select(devices, model, **nets):
        groups.setdefault(tuple(sorted(one.nets.items())), []).append(one)
    widths = sorted(((sum(one.width for one in group), group) for group in groups.values()),
                    key=lambda pair: pair[0], reverse=True)
    ranked = [group for _, group in widths]
    if len(widths) > 1 and math.isclose(widths[0][0], widths[1][0], rel_tol=1e-6):
        raise NetlistError(f"two {model} groups of equal width on {nets}: {ranked[0][0].path}, {ranked[1][0].path}")
    return ranked[0]


def connected(devices, net, stops):
    """The block that holds net, as the devices reached from it without passing the nets in stops.

    A net leads into the devices that it meets on a drain, source, body or
    passive terminal, and each device reached leads on through all its
    terminals. A net that reaches a device only at its gate (an enable
    line from another block) leads no further, so blocks that share only
    control lines stay apart. With the core's ports as stops, this is the
    block of net and the driver of its control lines.
    """
    net, stops = net.lower(), {stop.lower() for stop in stops} | GROUND
    entered = {}
    for one in devices:
        for terminal, each in one.nets.items():
            if terminal != "g" or KIT_TERMINALS.get(one.model) != MOS_TERMINALS:
                entered.setdefault(each, []).append(one)
    if net not in entered:
        raise NetlistError(f"no device drives {net}")

    reached, nets, queue = {}, {net}, [net]
    while queue:
        for one in entered.get(queue.pop(), []):
            if one.path in reached:
                continue
            reached[one.path] = one
            for each in one.nets.values():
                if each not in nets and each not in stops:
                    nets.add(each)
                    queue.append(each)
    return list(reached.values())


def diode_connected(devices, model, source):
    """The widest group of diode-connected units of model with their source on source (a bias reference)."""
    found = [one for one in devices if one.model == model and one.nets["d"] == one.nets["g"] and one.nets["s"] == source]
    if not found:
        raise NetlistError(f"no diode-connected {model} on {source}")
    return widest(found, model, s=source)


def probe(device, prefix, quantity="ids"):
    """The ngspice vector of a MOS operating quantity, through the kit's inner instance N<model>."""
    if device.model not in KIT_TERMINALS or KIT_TERMINALS[device.model] != MOS_TERMINALS:
        raise NetlistError(f"{device.path} is a {device.model}, which has no PSP instance to probe")
    if not re.fullmatch(r"\w+", quantity):
        raise NetlistError(f"quantity {quantity!r} is not a model output name")
    path = ".".join(part for part in (prefix.strip("."), device.path) if part)
    return f"@n.{path}.n{device.model}[{quantity}]"


# ---------------------------------------------------------------- the core

CORE_PORTS = ("rfin", "outp", "outn", "vdd", "vss", "vddq", "vssq", "en")


def defines(text, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", text) is not None


def core_netlist(netlist, schematic_core):
    """SPICE text that defines hokdec_core once: the netlist's own, or the schematic's over the netlist's leaves."""
    if defines(netlist, "hokdec_core"):
        return netlist
    return netlist + "\n" + schematic_core


def main_devices(found):
    """{role: units} of the core's main devices, found by the nets they sit on."""
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    chosen = {
        "m1":      widest(found, nmos, g="rfin", d="y"),
        "mp1":     widest(found, pmos, d="y", s="vdd"),
        "mref_in": diode_connected(connected(found, "y", CORE_PORTS), nmos, "vss"),
        "m2":      widest(found, nmos, g="rfin", d="outn"),
        "m3":      widest(found, nmos, d="outp"),
    }
    for rail in ("vdd", "vss"):
        output, _ = decap_output(found, rail)
        chosen[f"mn_{rail}"] = widest(found, nmos, d=output, s="vssq")
        chosen[f"mp_{rail}"] = widest(found, pmos, d=output, s="vddq")
        chosen[f"mref_{rail}"] = diode_connected(connected(found, output, CORE_PORTS), nmos, "vssq")
    return chosen


def decap_output(devices, rail):
    """The output net of the decap on rail and its Miller capacitor units.

    The output is the net that both an nmos to vssq and a pmos to vddq
    drive, and that cap_cmim units tie to the rail.
    """
    rail = rail.lower()
    drains = ({one.nets["d"] for one in devices if one.model == "sg13_lv_nmos" and one.nets["s"] == "vssq"}
              & {one.nets["d"] for one in devices if one.model == "sg13_lv_pmos" and one.nets["s"] == "vddq"})
    units = {}
    for one in devices:
        if one.model == "cap_cmim" and rail in one.nets.values():
            other = one.nets["n"] if one.nets["p"] == rail else one.nets["p"]
            if other in drains:
                units.setdefault(other, []).append(one)
    if len(units) != 1:
        raise NetlistError(f"{len(units)} decap outputs with Miller capacitors to {rail} ({', '.join(sorted(units)) or 'none'})")
    (output, found), = units.items()
    return output, found


# ---------------------------------------------------------------- simulation

ERROR_LINE = re.compile(r"(?m)^\s*(Error|error:|Fatal).*$")


def simulate(directory, name, deck):
    """Write name.sp in directory, run it in ngspice and return its log."""
    directory = Path(directory)
    (directory / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [match[0].strip() for match in ERROR_LINE.finditer(log)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed ({errors[0] if errors else 'exit ' + str(done.returncode)}); "
                              f"see {directory / (name + '.log')}")
    return log

