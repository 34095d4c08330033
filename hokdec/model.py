# ============================================================================
# model.py    Small-signal model of HOKDEC in its package
# ============================================================================

from dataclasses import dataclass, field

import numpy as np
import scipy.constants
import scipy.linalg

from hokdec import MeasurementError, linearity, rf

BOLTZMANN = scipy.constants.k
NOISE_TEMPERATURE = 290.0

# package and bench
SOURCE_RESISTANCE = 50.0
DC_BLOCK          = 1e-9
MIXER_LOAD        = 150e-15
BOND_INDUCTANCE   = 0.4e-9
BOND_RESISTANCE   = 0.2

# two tones of make linearity, IM2 at their sum
TONES = (960e6, 1040e6)

GROUND = "0"
OUTPUTS = ("outp", "outn")


# ---------------------------------------------------------------- parameters

@dataclass(frozen=True)
class Mos:
    """Small-signal MOS at its operating point, in the n-type frame.

    Conductances in S, capacitances in F, sid in A^2/Hz. curvature holds
    the second-order coefficients (A/V^2) of the drain current in vgs^2,
    vgs*vds and vds^2, and where they were measured in vbs^2, vgs*vbs and
    vds*vbs, signed as the device's own drain current.
    """
    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    sid: float
    curvature: tuple = (0.0, 0.0, 0.0)

    @property
    def cgate(self):
        return self.cgs + self.cgd + self.cgb


@dataclass(frozen=True)
class Decap:
    """Active decap on one rail: damping conductance in series with its Miller capacitance.

    coupling is the series pair of input capacitor and gate capacitance of
    each device, from the rail to the quiet supply.
    """
    conductance: float
    capacitance: float
    coupling: float = 0.0
    noise: float = 0.0


@dataclass
class Parameters:
    temperature: float
    mos: dict
    resistance: dict
    capacitance: dict
    decaps: dict
    bypass: tuple
    wiring: list = field(default_factory=list)
    trim: list = field(default_factory=list)


def decap_point(mn, mp, input_n, input_p, miller):
    """A decap from its own operating point.

    The rail reaches each gate through the divider of its input capacitor
    and gate capacitance, so the inverter's effective gm is
    gm_eff = gmn a_n + gmp a_p. At the output, gm_eff v_rail + gds v_out +
    s CM (v_out - v_rail) = 0, so the rail sees
    Y = s CM (gm_eff + gds) / (gds + s CM), that is G = gm_eff + gds in
    series with C = CM (gm_eff + gds) / gds.
    """
    share_n = input_n / (input_n + mn.cgate)
    share_p = input_p / (input_p + mp.cgate)
    gds = mn.gds + mp.gds
    if gds <= 0 or miller <= 0:
        raise MeasurementError("a decap needs a positive output conductance and Miller capacitance")
    conductance = mn.gm * share_n + mp.gm * share_p + gds
    coupling = mn.cgate * share_n + mp.cgate * share_p
    return Decap(conductance, miller * conductance / gds, coupling, mn.sid + mp.sid)


# ---------------------------------------------------------------- network

class Network:
    """Nodal equations Y V = I of a linear circuit, with its noise and second-order sources."""

    def __init__(self):
        self.nodes = {}
        self.branches = []
        self.transconductances = []
        self.noise = []
        self.curvatures = []

    def _index(self, node):
        if node == GROUND:
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def admittance(self, a, b, function):
        """A two-terminal element whose admittance is function(omega)."""
        self.branches.append((self._index(a), self._index(b), function))

    def conductance(self, a, b, value, temperature=None, name=""):
        """A resistor as its conductance, noisy at temperature (K) when one is given."""
        self.admittance(a, b, lambda omega: value + 0j)
        if temperature is not None:
            self.noise_current(a, b, 4 * BOLTZMANN * temperature * value, name)

    def capacitor(self, a, b, value):
        self.admittance(a, b, lambda omega: 1j * omega * value)

    def transconductance(self, drain, source, plus, minus, gm):
        """A current gm (v(plus) - v(minus)) from drain to source."""
        self.transconductances.append((self._index(drain), self._index(source),
                                       self._index(plus), self._index(minus), gm))

    def noise_current(self, a, b, density, name=""):
        """A noise current between a and b, of density A^2/Hz or a function of omega giving it."""
        function = density if callable(density) else (lambda omega: density)
        self.noise.append((name, self._index(a), self._index(b), function))

    def bond(self, a, b, resistance, inductance, temperature, name=""):
        """A series R and L, with the resistor's noise as a current 4kTR |Y|^2."""
        def admittance(omega):
            return 1 / (resistance + 1j * omega * inductance)

        self.admittance(a, b, admittance)
        self.noise_current(a, b, lambda omega: 4 * BOLTZMANN * temperature * resistance * abs(admittance(omega)) ** 2,
                           name)

    def mos(self, device, d, g, s, b, name=""):
        self.transconductance(d, s, g, s, device.gm)
        self.transconductance(d, s, b, s, device.gmb)
        self.conductance(d, s, device.gds)
        self.capacitor(g, s, device.cgs)
        self.capacitor(g, d, device.cgd)
        self.capacitor(g, b, device.cgb)
        self.capacitor(d, b, device.cdb)
        self.capacitor(s, b, device.csb)
        self.noise_current(d, s, device.sid, name)
        if any(device.curvature):
            self.curvatures.append((name, self._index(d), self._index(g), self._index(s), self._index(b),
                                    device.curvature))

    def index(self, node):
        if node not in self.nodes:
            raise MeasurementError(f"the network has no node {node}")
        return self.nodes[node]

    def matrix(self, frequency):
        omega = 2 * np.pi * frequency
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)
        for a, b, function in self.branches:
            value = function(omega)
            for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if i is not None and j is not None:
                    matrix[i, j] += sign * value
        for drain, source, plus, minus, gm in self.transconductances:
            for row, row_sign in ((drain, 1), (source, -1)):
                for column, column_sign in ((plus, 1), (minus, -1)):
                    if row is not None and column is not None:
                        matrix[row, column] += row_sign * column_sign * gm
        return matrix

    def solve(self, frequency, currents):
        """Node voltages for currents injected into the nodes, as {node: amperes} or a vector."""
        if isinstance(currents, dict):
            injected = np.zeros(len(self.nodes), dtype=complex)
            for node, current in currents.items():
                injected[self.index(node)] += current
        else:
            injected = np.asarray(currents, dtype=complex)
        try:
            return scipy.linalg.solve(self.matrix(frequency), injected)
        except (scipy.linalg.LinAlgError, ValueError) as error:
            raise MeasurementError(f"the nodal equations at {frequency:.4g} Hz have no solution ({error})")

    def sensitivity(self, frequency, plus, minus):
        """Transimpedance from a unit current injected at each node to v(plus) - v(minus)."""
        selector = np.zeros(len(self.nodes))
        selector[self.index(plus)] = 1.0
        selector[self.index(minus)] -= 1.0
        return scipy.linalg.solve(self.matrix(frequency).T, selector)


def _at(vector, index):
    return 0.0 if index is None else vector[index]


# ---------------------------------------------------------------- stages

def input_stage(network, p):
    """Resistive-feedback CS stage, M1 with MP1 driven from X through CC.

    Zin is near (RF + ZL) / (1 + gm ZL), with gm = gm1 + gmp1 and ZL the
    load at Y. RB's far end is VGP, which the bias OTA's compensation holds
    to VDD at RF.
    """
    network.mos(p.mos["m1"], name="m1", d="y", g="x", s="vss", b="vss")
    network.mos(p.mos["mp1"], name="mp1", d="y", g="gp1", s="vdd", b="vdd")
    network.conductance("y", "x", 1 / p.resistance["rf"], p.temperature, "rf")
    network.capacitor("x", "gp1", p.capacitance["cc"])
    network.conductance("gp1", "vdd", 1 / p.resistance["rb"], p.temperature, "rb")


def second_stage(network, p):
    """CS stage on X: A2 = -gm2 / (gds2 + 1/RL2 + s C(outn))."""
    network.mos(p.mos["m2"], name="m2", d="outn", g="x", s="vss", b="vss")
    network.conductance("vdd", "outn", 1 / p.resistance["rl2"], p.temperature, "rl2")
    network.capacitor("outn", "vss", p.capacitance["clag"])


def trim(network, p):
    """The trim's pairs, switches, coupling capacitors and bias resistors at the code of the operating point.

    A switch that its code leaves off has no conductance at its operating
    point, so the model follows the code through the operating point alone.
    """
    for kind, name, a, b, c, *value in p.trim:
        if kind == "mos":
            network.mos(value[0], name=name, d=a, g=b, s=c, b="vss")
        elif kind == "resistor":
            network.conductance(a, b, 1 / c, p.temperature, name)
        else:
            network.capacitor(a, b, c)


def third_stage(network, p):
    """CS stage on Y with RDEG || CDEG: A3 near -gm3 RL3 / (1 + gm3 Zs).

    Where CC3 couples Y to the gate, RB3's far end is the diode of the
    bias replica, taken as AC ground.
    """
    gate = "y"
    if "cc3" in p.capacitance:
        gate = "g3"
        network.capacitor("y", gate, p.capacitance["cc3"])
        network.conductance(gate, "vss", 1 / p.resistance["rb3"], p.temperature, "rb3")
    network.mos(p.mos["m3"], name="m3", d="outp", g=gate, s="src3", b="vss")
    trim(network, p)
    network.conductance("vdd", "outp", 1 / p.resistance["rl3"], p.temperature, "rl3")
    network.conductance("src3", "vss", 1 / p.resistance["rdeg"], p.temperature, "rdeg")
    network.capacitor("src3", "vss", p.capacitance["cdeg"])


def decap(network, rail, d):
    """A decap from its rail to the quiet supply pair."""
    g, c = d.conductance, d.capacitance
    network.admittance(rail, "quiet", lambda omega: g * 1j * omega * c / (g + 1j * omega * c))
    network.capacitor(rail, "quiet", d.coupling)

    # The inverter's channel noise reaches the rail through CM, which is
    # close to a short above a few MHz.
    network.noise_current(rail, "quiet", d.noise, f"decap_{rail}")


def package(network, p):
    """Bond wires to the board, the on-chip bypass and the extracted or estimated wire loads.

    Both quiet rails return the decaps' current, so their bond wires count
    in parallel.
    """
    for rail, wires in (("vdd", 1), ("vss", 1), ("quiet", 2)):
        network.bond(rail, GROUND, BOND_RESISTANCE / wires, BOND_INDUCTANCE / wires, p.temperature, f"bond_{rail}")
    capacitance, resistance = p.bypass
    network.admittance("vdd", "vss", lambda omega: 1 / (resistance + 1 / (1j * omega * capacitance)))
    for a, b, value in p.wiring:
        network.capacitor(a, b, value)


def source_and_loads(network):
    """50 ohm source at 290 K behind the board's DC block, and the mixer loads."""
    network.conductance("src", GROUND, 1 / SOURCE_RESISTANCE, NOISE_TEMPERATURE, "source")
    network.capacitor("src", "x", DC_BLOCK)
    for output in OUTPUTS:
        network.capacitor(output, "vss", MIXER_LOAD)


def build(p):
    network = Network()
    source_and_loads(network)
    input_stage(network, p)
    second_stage(network, p)
    third_stage(network, p)
    for rail, point in p.decaps.items():
        decap(network, rail, point)
    package(network, p)
    return network


# ---------------------------------------------------------------- analyses
# The source is a 1 V EMF behind 50 ohm, in Norton form at SRC, so every
# node voltage is per volt of EMF.

DRIVE = {"src": 1 / SOURCE_RESISTANCE}


@dataclass
class Response:
    frequency: np.ndarray
    port: np.ndarray
    pad: np.ndarray
    outp: np.ndarray
    outn: np.ndarray

    @property
    def gain_db(self):
        return rf.gain_db(self.pad, self.outp, self.outn)

    @property
    def s11_db(self):
        impedance = SOURCE_RESISTANCE * self.port / (1 - self.port)
        return rf.db20(rf.s11_from_impedance(self.frequency, impedance))

    @property
    def imbalance_db(self):
        return rf.imbalance_db(self.outp, self.outn)

    @property
    def phase_error_deg(self):
        return rf.phase_error_deg(self.outp, self.outn)


def response(network, frequencies):
    frequencies = rf.frequency_vector(frequencies)
    solved = np.array([network.solve(frequency, DRIVE) for frequency in frequencies])
    nodes = {node: solved[:, network.index(node)] for node in ("src", "x", *OUTPUTS)}
    return Response(frequencies, nodes["src"], nodes["x"], nodes["outp"], nodes["outn"])


def noise(network, frequency):
    """(noise figure in dB, {source name: share of the output noise}) at one frequency.

    The output noise density is the sum of |z|^2 S over every noise current,
    with z the transimpedance from the current to v(outp) - v(outn). The
    source's own share is 4 k T0 / Rs |z(src)|^2, so F = total / source.
    """
    omega = 2 * np.pi * frequency
    z = network.sensitivity(frequency, *OUTPUTS)
    shares = {}
    for name, a, b, density in network.noise:
        shares[name] = shares.get(name, 0.0) + abs(_at(z, a) - _at(z, b)) ** 2 * density(omega)
    total = sum(shares.values())
    if total <= 0 or shares.get("source", 0.0) <= 0:
        raise MeasurementError("the model's output noise has no source term")
    return 10 * np.log10(total / shares["source"]), {name: value / total for name, value in shares.items()}


@dataclass
class SecondOrder:
    """Magnitudes of the differential fundamental and of the f1 + f2 product at each output.

    residue is the differential product over the differential fundamental,
    as a complex number, which the trim search drives towards zero.
    """
    fundamental: float
    outp: float
    outn: float
    differential: float
    residue: complex = 0j

    @property
    def iip2_dbm(self):
        """Input intercept of the IM2 product at the tones' sum, as available source power."""
        return float(linearity.available_dbm(self.fundamental / self.differential))

    @property
    def outp_over_outn_db(self):
        if self.outp <= 0 or self.outn <= 0:
            raise MeasurementError("an output carries no IM2 product, so the two cannot be compared")
        return float(20 * np.log10(self.outp / self.outn))


TERMS = ("k_gg", "k_gd", "k_dd", "k_bb", "k_gb", "k_db")


@dataclass(frozen=True)
class Contribution:
    device: str
    term: str
    outp: complex
    outn: complex


def _term_currents(first, d, g, s, b, curvature):
    """The f1 + f2 drain current of each second-order term of one device.

    curvature holds (k_gg, k_gd, k_dd) and, where the copies were stepped
    in vbs as well, (k_bb, k_gb, k_db) after them.
    """
    vgs = [_at(v, g) - _at(v, s) for v in first]
    vds = [_at(v, d) - _at(v, s) for v in first]
    vbs = [_at(v, b) - _at(v, s) for v in first]
    terms = [(vgs, vgs, 1.0), (vgs, vds, 0.5), (vds, vds, 1.0), (vbs, vbs, 1.0), (vgs, vbs, 0.5), (vds, vbs, 0.5)]
    currents = []
    for k, (one, two, half) in zip(curvature, terms):
        if one is two:
            currents.append(k * one[0] * one[1])
        else:
            currents.append(k * half * (one[0] * two[1] + one[1] * two[0]))
    return tuple(currents)


def _injected(network, d, s, current):
    vector = np.zeros(len(network.nodes), dtype=complex)
    if d is not None:
        vector[d] -= current
    if s is not None:
        vector[s] += current
    return vector


def breakdown(network, tones=TONES):
    """The f1 + f2 product at OUTP and OUTN of every device and term, per volt squared of EMF.

    The products add linearly, so the sum over the list is what
    second_order leaves at each output.
    """
    if not network.curvatures:
        raise MeasurementError("the model holds no device with a second-order coefficient")
    first = [network.solve(tone, DRIVE) for tone in tones]
    outputs = [network.index(node) for node in OUTPUTS]
    found = []
    for name, d, g, s, b, curvature in network.curvatures:
        for term, current in zip(TERMS, _term_currents(first, d, g, s, b, curvature)):
            second = network.solve(sum(tones), _injected(network, d, s, current))
            found.append(Contribution(name, term, complex(second[outputs[0]]), complex(second[outputs[1]])))
    return found


def second_order(network, tones=TONES):
    """IM2 at f1 + f2 per volt squared of each tone's EMF, by the method of nonlinear currents.

    Each device's drain current holds k_gg vgs^2 + k_gd vgs vds + k_dd vds^2,
    and the like terms in vbs where they were measured. With the first-order
    voltages at f1 and f2, the product at f1 + f2 is
    i2 = k_gg vgs1 vgs2 + k_gd (vgs1 vds2 + vgs2 vds1) / 2 + k_dd vds1 vds2 + ...,
    injected from drain to source into the same network at f1 + f2. The two
    paths' products meet at the output, so IIP2 is set by what is left of
    their difference, not by mismatch alone.
    """
    if not network.curvatures:
        raise MeasurementError("the model holds no device with a second-order coefficient")
    first = [network.solve(tone, DRIVE) for tone in tones]
    injected = np.zeros(len(network.nodes), dtype=complex)
    for _, d, g, s, b, curvature in network.curvatures:
        injected += _injected(network, d, s, sum(_term_currents(first, d, g, s, b, curvature)))
    second = network.solve(sum(tones), injected)
    outp, outn = (second[network.index(node)] for node in OUTPUTS)
    fundamental = first[0][network.index("outp")] - first[0][network.index("outn")]
    if outp == outn:
        raise MeasurementError("the model gives no IM2 product at the differential output")
    return SecondOrder(abs(fundamental), abs(outp), abs(outn), abs(outp - outn), complex((outp - outn) / fundamental))


def figures(p, frequency=1e9):
    """The model's figures at one frequency, as (name, value) pairs."""
    network = build(p)
    at = response(network, [frequency])
    noise_figure, shares = noise(network, frequency)
    products = second_order(network)
    return [
        ("gain_db",              float(at.gain_db[0])),
        ("s11_db",               float(at.s11_db[0])),
        ("nf_db",                float(noise_figure)),
        ("m1_noise_share",       float(shares.get("m1", 0.0))),
        ("imbalance_db",         float(at.imbalance_db[0])),
        ("phase_error_deg",      float(at.phase_error_deg[0])),
        ("iip2_dbm",             products.iip2_dbm),
        ("im2_outp_over_outn_db", products.outp_over_outn_db),
    ]


def gain_error_db(model_db, transistor_db):
    """Distance of the model's gain from the transistors', whichever is higher."""
    return abs(float(model_db) - float(transistor_db))
