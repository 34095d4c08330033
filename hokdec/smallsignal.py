# ============================================================================
# smallsignal.py    Model parameters from the core's operating point
# ============================================================================

import math
import re

import numpy as np

from hokdec import MeasurementError, bench, devices, model, rawfile

CORE = bench.CORE
TOP = "xfix.xdut"
SIGNAL_DEVICES = ("m1", "mp1", "m2", "m3")
TRIM_UNITS = ("mqp", "mqn")

# PSP outputs read for every MOS unit. The overlap capacitances are apart
# from cgs and cgd, and the junctions apart from both.
MOS_OUTPUTS = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjd", "cjs", "sid",
               "vgs", "vds", "vsb")
VOLTAGES = ("vgs", "vds", "vsb")

# Curvature is taken from copies of each device, stepped this far in vgs
# and vds about its operating point.
STEP = 0.01
SPOT = 1e9


# ---------------------------------------------------------------- probes

def resistance_probe(device, prefix=CORE):
    """The resistance of an rppd unit, through the kit's inner r3_cmc instance.

    r_dc is read, not r_ac. An AC run of one rppd alone, at 0 V and at
    0.44 V across it, gave r_dc at 1 kHz and at 1 GHz, while r_ac was 7 to
    17 ohm lower, about the two head resistances.
    """
    if device.model != "rppd":
        raise devices.NetlistError(f"{device.path} is a {device.model}, not an rppd")
    return f"@n.{prefix}.{device.path}.nr1[r_dc]"


def capacitance_probe(device, prefix=CORE):
    """The capacitance of a cap_cmim unit, through the kit's inner capacitor."""
    if device.model != "cap_cmim":
        raise devices.NetlistError(f"{device.path} is a {device.model}, not a cap_cmim")
    return f"@c.{prefix}.{device.path}.c1[capacitance]"


def series_resistance_probe(device, prefix=CORE):
    if device.model != "cap_cmim":
        raise devices.NetlistError(f"{device.path} is a {device.model}, not a cap_cmim")
    return f"@r.{prefix}.{device.path}.r1[resistance]"


# ---------------------------------------------------------------- finding the parts

def between(found, kind, first, second):
    """Every unit of a two-terminal kit device from net first to net second, in either order."""
    pair = {first.lower(), second.lower()}
    units = [one for one in found if one.model == kind and {one.nets["p"], one.nets["n"]} == pair]
    if not units:
        raise devices.NetlistError(f"no {kind} between {first} and {second}")
    return units


def gate_bias(found, gate, device):
    """The rppd units that bias an AC-coupled gate."""
    units = [one for one in found if one.model == "rppd" and gate in (one.nets["p"], one.nets["n"])]
    if not units:
        raise devices.NetlistError(f"no rppd on the gate of {device} ({gate})")
    return units


def trim_parts(found):
    """({name: [unit]}, {net: node}) of the IIP2 trim, or two empty dicts.

    The trim's pairs have their gates on nets that a cap_cmim couples from
    OUTP or OUTN, biased through rppd units. Each pair's drain is switched
    to OUTP by the gate on pin TRIMi and to OUTN by its inverse. Parts are
    named by side and bit (mqp0, msn3, ...), not by instance, because the
    extraction renumbers devices, and every part keeps its own operating
    point in the model.
    """
    parts, nodes, pairs = {}, {}, {}
    for output, side in (("outp", "p"), ("outn", "n")):
        for cap in (one for one in found if one.model == "cap_cmim" and output in (one.nets["p"], one.nets["n"])):
            gate = cap.nets["n"] if cap.nets["p"] == output else cap.nets["p"]
            units = [one for one in found if one.model == "sg13_lv_nmos" and one.nets["g"] == gate]
            if gate == "vss" or not units:
                continue
            parts[f"cq{side}"] = [cap]
            parts[f"rq{side}"] = gate_bias(found, gate, f"the trim pairs on {output}")
            nodes[gate] = f"gq{side}"
            for one in units:
                pairs.setdefault(one.nets["d"], {}).setdefault(side, []).append(one)

    for drain, sides in pairs.items():
        switches = {output: [one for one in found if one.model == "sg13_lv_nmos"
                             and {one.nets["d"], one.nets["s"]} == {drain, output}]
                    for output in ("outp", "outn")}
        bits = {match[1] for match in (re.fullmatch(r"trim(\d+)", one.nets["g"]) for one in switches["outp"]) if match}
        if len(bits) != 1 or not switches["outn"] or set(sides) != {"p", "n"}:
            raise devices.NetlistError(f"the trim pairs on {drain} lack a pair, a switch to either output "
                                       f"or a single TRIM pin")
        bit = bits.pop()
        if f"msp{bit}" in parts:
            raise devices.NetlistError(f"two trim pairs on pin trim{bit}")
        for side, units in sides.items():
            parts[f"mq{side}{bit}"] = units
        parts[f"msp{bit}"] = switches["outp"]
        parts[f"msn{bit}"] = switches["outn"]
        nodes[drain] = f"q_{drain}"
    return parts, nodes


def parts(text):
    """{name: units} of every device and passive that the model reads, and the model's node of each net."""
    found = devices.flatten(text)
    chosen = devices.main_devices(found)
    gp1 = chosen["mp1"][0].nets["g"]
    g3 = chosen["m3"][0].nets["g"]
    src3 = chosen["m3"][0].nets["s"]
    chosen.update({
        "rf":   between(found, "rppd", "y", "rfin"),
        "rb":   gate_bias(found, gp1, "MP1"),
        "rl2":  between(found, "rppd", "vdd", "outn"),
        "rl3":  between(found, "rppd", "vdd", "outp"),
        "rdeg": between(found, "rppd", src3, "vss"),
        "cc":   between(found, "cap_cmim", "rfin", gp1),
        "clag": between(found, "cap_cmim", "outn", "vss"),
        "cdeg": between(found, "cap_cmim", src3, "vss"),
    })
    if g3 != "y":
        chosen["cc3"] = between(found, "cap_cmim", "y", g3)
        chosen["rb3"] = gate_bias(found, g3, "M3")
    trim, trim_nodes = trim_parts(found)
    chosen.update(trim)
    for rail in ("vdd", "vss"):
        output, miller = devices.decap_output(found, rail)
        chosen[f"cm_{rail}"] = miller
        for kind in ("n", "p"):
            gate = chosen[f"m{kind}_{rail}"][0].nets["g"]
            chosen[f"cin{kind}_{rail}"] = between(found, "cap_cmim", gate, rail)
    return found, chosen, {"rfin": "x", "y": "y", "outp": "outp", "outn": "outn", "vdd": "vdd", "vss": "vss",
                           gp1: "gp1", g3: "g3" if g3 != "y" else "y", src3: "src3", **trim_nodes}


def bypass_units(core_text):
    """The bypass plates of the top level, outside the core."""
    top = (bench.ROOT / "spice/hokdec.spice").read_text()
    units = [one for one in devices.flatten(core_text + "\n" + top, top="hokdec")
             if one.model == "cap_cmim" and not one.path.startswith("xcore.")]
    units = [one for one in units if {one.nets["p"], one.nets["n"]} == {"vdd", "vss"}]
    if not units:
        raise devices.NetlistError("no bypass capacitor between vdd and vss in spice/hokdec.spice")
    return units


def wiring(text, nets):
    """Wire capacitances of the core on the model's nets, as (node, node, farads).

    A capacitance to a net that the model leaves out (a bias or enable
    line, the quiet supply) is counted to VSS.
    """
    loads = []
    for first, second, value in devices.capacitors(text):
        a, b = nets.get(first), nets.get(second)
        if a is None and b is None:
            continue
        loads.append((a or "vss", b or "vss", value))
    return [load for load in loads if load[0] != load[1]]


# ---------------------------------------------------------------- decks

def operating_deck(header, text, chosen, transistors=True):
    """The deck of the operating point, with the transistors' own gain, S11 and noise at 1 GHz."""
    saved = []
    for name, units in chosen.items():
        for unit in units:
            if unit.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                saved += [devices.probe(unit, CORE, output) for output in MOS_OUTPUTS]
            elif unit.model == "rppd":
                saved.append(resistance_probe(unit))
            else:
                saved.append(capacitance_probe(unit))
    for unit in bypass_units(text):
        saved += [capacitance_probe(unit, TOP), series_resistance_probe(unit, TOP)]

    control = ["set num_threads=1", "set filetype=ascii", "op", "write model_op.raw all"]
    if transistors:
        # The noise spectrum must be saved by name once any .save is given.
        saved += ["v(gen)", "v(xfix.src)", "v(pad)", "v(outp)", "v(outn)", "inoise_spectrum"]
        control += [
            f"ac lin 1 {SPOT:.6g} {SPOT:.6g}",
            "write model_ac.raw v(gen) v(xfix.src) v(pad) v(outp) v(outn)",
            # A noise sweep of one point gives no spectrum, so it takes two.
            f"noise v(outp,outn) vgen lin 2 {SPOT:.6g} {2 * SPOT:.6g}",
            "setplot noise1",
            "write model_noise.raw inoise_spectrum",
        ]
    lines = [bench.STEADY_SOURCES, *(f".save {vector}" for vector in saved)]
    return bench.deck("HOKDEC model: operating point and transistors at 1 GHz", header, text, lines, control)


def signal_devices(chosen):
    """The devices whose curvature the model holds: the four of the signal path and the trim's pairs."""
    return [*SIGNAL_DEVICES, *sorted(name for name in chosen if name.startswith(TRIM_UNITS))]


def copies_deck(header, chosen, points):
    """Copies of the signal devices at their operating voltages, stepped in vgs and vds together,
    then in vgs and vbs, then in vds and vbs."""
    lines = ["vstep_g  step_g 0 dc 0", "vstep_d  step_d 0 dc 0", "vstep_b  step_b 0 dc 0"]
    names = signal_devices(chosen)
    for name in names:
        units = chosen[name]
        sign = -1.0 if units[0].model.endswith("pmos") else 1.0
        vgs, vds, vsb = (points[name][voltage] for voltage in VOLTAGES)
        lines += [f"vg_{name} g_{name} step_g dc {sign * vgs:.9g}",
                  f"vd_{name} d_{name} step_d dc {sign * vds:.9g}",
                  f"vb_{name} b_{name} step_b dc {-sign * vsb:.9g}"]
        for index, unit in enumerate(units):
            sizes = " ".join(f"{key}={value:.9g}" for key, value in unit.params.items())
            lines.append(f"x{name}_{index} d_{name} g_{name} 0 b_{name} {unit.model} {sizes}")
    currents = " ".join(f"i(vd_{name})" for name in names)
    control = ["set num_threads=1", "set filetype=ascii",
               f"dc vstep_g {-STEP} {STEP} {STEP} vstep_d {-STEP} {STEP} {STEP}",
               f"write model_copies.raw v(step_g) v(step_d) {currents}",
               f"dc vstep_g {-STEP} {STEP} {STEP} vstep_b {-STEP} {STEP} {STEP}",
               f"write model_copies_gb.raw v(step_g) v(step_b) {currents}",
               f"dc vstep_d {-STEP} {STEP} {STEP} vstep_b {-STEP} {STEP} {STEP}",
               f"write model_copies_db.raw v(step_d) v(step_b) {currents}"]
    return "\n".join(["HOKDEC model: device copies about their operating points", header, *lines,
                      ".control", *control, ".endc", ".end", ""])


# ---------------------------------------------------------------- reading

def _table(path):
    table = rawfile.vectors(path)
    return {name: np.real(values) for name, values in table.items()}


def _value(table, vector, path):
    key = vector.lower()
    if key not in table:
        raise MeasurementError(f"{path}: no vector {vector}")
    values = table[key]
    if values.size != 1 or not math.isfinite(values[0]):
        raise MeasurementError(f"{path}: {vector} is not one finite value")
    return float(values[0])


def operating_points(path, chosen):
    """{name: {output: value}} of every part, summed over units (voltages averaged)."""
    table = _table(path)
    points = {}
    for name, units in chosen.items():
        if units[0].model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            point = {}
            for output in MOS_OUTPUTS:
                values = [_value(table, devices.probe(unit, CORE, output), path) for unit in units]
                point[output] = sum(values) / len(values) if output in VOLTAGES else sum(values)
            points[name] = point
        elif units[0].model == "rppd":
            conductance = sum(1 / _value(table, resistance_probe(unit), path) for unit in units)
            points[name] = {"r": 1 / conductance}
        else:
            points[name] = {"c": sum(_value(table, capacitance_probe(unit), path) for unit in units)}
    return points


def body_curvatures(path_gb, path_db, names=SIGNAL_DEVICES):
    """{device: (k_bb, k_gb, k_db)} from the copies stepped with vbs, by central differences.

    i_d = ... + k_bb vbs^2 + k_gb vgs vbs + k_db vds vbs, with vbs the
    bulk's voltage over the source.
    """
    gb = _grid(path_gb, "step_g", "step_b", names)
    db = _grid(path_db, "step_d", "step_b", names)
    found = {}
    for name in names:
        at = gb[name]
        k_bb = (at(0, 1) - 2 * at(0, 0) + at(0, -1)) / (2 * STEP ** 2)
        k_gb = (at(1, 1) - at(1, -1) - at(-1, 1) + at(-1, -1)) / (4 * STEP ** 2)
        at = db[name]
        k_db = (at(1, 1) - at(1, -1) - at(-1, 1) + at(-1, -1)) / (4 * STEP ** 2)
        found[name] = (k_bb, k_gb, k_db)
    return found


def _grid(path, first, second, names):
    """{device: at(i, j)}, the drain current of each copy at i steps of FIRST and j of SECOND."""
    table = _table(path)
    for key in (first, second):
        if key not in table:
            raise MeasurementError(f"{path}: no vector v({key})")
    one, two = table[first], table[second]
    if one.size != 9:
        raise MeasurementError(f"{path}: the copies were stepped over {one.size} points, not 9")
    grids = {}
    for name in names:
        key = f"vd_{name}"
        if key not in table:
            raise MeasurementError(f"{path}: no current i(vd_{name})")
        values = table[key]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: the current of the {name} copy is not finite")

        def at(i, j, values=values):
            found = np.nonzero(np.isclose(one, i * STEP, atol=STEP / 100) & np.isclose(two, j * STEP, atol=STEP / 100))[0]
            if found.size != 1:
                raise MeasurementError(f"{path}: no single point at {i:+d} and {j:+d} steps")
            return -values[found[0]]
        grids[name] = at
    return grids


def curvatures(path, names=SIGNAL_DEVICES):
    """{device: (k_gg, k_gd, k_dd)} from the stepped copies, by central differences.

    The drain current is the current into the drain, i_d = -i(vd), and the
    coefficients are half the second derivatives, so that
    i_d = ... + k_gg vgs^2 + k_gd vgs vds + k_dd vds^2.
    """
    grids = _grid(path, "step_g", "step_d", names)
    found = {}
    for name, at in grids.items():
        k_gg = (at(1, 0) - 2 * at(0, 0) + at(-1, 0)) / (2 * STEP ** 2)
        k_dd = (at(0, 1) - 2 * at(0, 0) + at(0, -1)) / (2 * STEP ** 2)
        k_gd = (at(1, 1) - at(1, -1) - at(-1, 1) + at(-1, -1)) / (4 * STEP ** 2)
        found[name] = (k_gg, k_gd, k_dd)
    return found


def mos(point, curvature=(0.0, 0.0, 0.0)):
    return model.Mos(gm=point["gm"], gmb=point["gmb"], gds=point["gds"],
                     cgs=point["cgs"] + point["cgsol"], cgd=point["cgd"] + point["cgdol"], cgb=point["cgb"],
                     cdb=point["cjd"], csb=point["cjs"], sid=point["sid"], curvature=curvature)


def trim_elements(chosen, points, bends, nets):
    """The trim's parts as model elements on the model's nodes.

    The switches' gates and the pairs' bias node VQB sit at static levels,
    so they are AC ground.
    """
    def node(net):
        return nets.get(net, net)

    elements = []
    for name in sorted(chosen):
        one = chosen[name][0]
        if name.startswith(TRIM_UNITS):
            elements.append(("mos", name, node(one.nets["d"]), node(one.nets["g"]), "vss",
                             mos(points[name], bends.get(name, (0.0, 0.0, 0.0)))))
        elif name[:3] in ("msp", "msn"):
            elements.append(("mos", name, node(one.nets["d"]), "vss", node(one.nets["s"]), mos(points[name])))
        elif name in ("rqp", "rqn"):
            gate = one.nets["p"] if one.nets["p"] in nets else one.nets["n"]
            elements.append(("resistor", name, node(gate), "vss", points[name]["r"]))
        elif name in ("cqp", "cqn"):
            elements.append(("capacitor", name, node(one.nets["p"]), node(one.nets["n"]), points[name]["c"]))
    return elements


def parameters(points, bends, bypass, loads, temperature, trim=()):
    """The model's parameters from the operating points, curvatures and bypass."""
    transistors = {name: mos(points[name], bends.get(name, (0.0, 0.0, 0.0))) for name in SIGNAL_DEVICES}
    decaps = {}
    for rail in ("vdd", "vss"):
        decaps[rail] = model.decap_point(mos(points[f"mn_{rail}"]), mos(points[f"mp_{rail}"]),
                                         points[f"cinn_{rail}"]["c"], points[f"cinp_{rail}"]["c"],
                                         points[f"cm_{rail}"]["c"])
    return model.Parameters(
        temperature=temperature,
        mos=transistors,
        resistance={name: points[name]["r"] for name in ("rf", "rb", "rb3", "rl2", "rl3", "rdeg") if name in points},
        capacitance={name: points[name]["c"] for name in ("cc", "cc3", "clag", "cdeg") if name in points},
        decaps=decaps,
        bypass=bypass,
        wiring=loads,
        trim=list(trim))


def bypass(path, text):
    """(capacitance, series resistance) of the bypass plates in parallel."""
    table = _table(path)
    units = bypass_units(text)
    capacitance = sum(_value(table, capacitance_probe(unit, TOP), path) for unit in units)
    conductance = sum(1 / _value(table, series_resistance_probe(unit, TOP), path) for unit in units)
    return capacitance, 1 / conductance


# ---------------------------------------------------------------- the whole step

def extract(directory, header, text, temperature, transistors=True):
    """Simulate the core's operating point and the device copies, and return the model's parameters."""
    _, chosen, nets = parts(text)
    devices.simulate(directory, "model_op", operating_deck(header, text, chosen, transistors))
    points = operating_points(directory / "model_op.raw", chosen)
    devices.simulate(directory, "model_copies", copies_deck(header, chosen, points))
    return _assemble(directory, text, chosen, nets, points, temperature)


def read(directory, text, temperature):
    """The model's parameters from the raw files that extract left in directory."""
    _, chosen, nets = parts(text)
    return _assemble(directory, text, chosen, nets, operating_points(directory / "model_op.raw", chosen), temperature)


def _assemble(directory, text, chosen, nets, points, temperature):
    names = signal_devices(chosen)
    bends = curvatures(directory / "model_copies.raw", names)
    body = body_curvatures(directory / "model_copies_gb.raw", directory / "model_copies_db.raw", names)
    bends = {name: bends[name] + body[name] for name in names}
    return parameters(points, bends, bypass(directory / "model_op.raw", text), wiring(text, nets),
                      temperature + 273.15, trim_elements(chosen, points, bends, nets))
