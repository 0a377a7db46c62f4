"""Behavioural model of the receiver: gain, IF response, mixer resistance, IIP2 and its terms."""

import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

LO_HZ = 2.432e9
SWITCHES = ("0p", "0n", "90p", "90n", "180p", "180n", "270p", "270n")
IF_NODES = ("ifip", "ifin", "ifqp", "ifqn")
# IF node of each switch; mixp feeds the p switches and mixn the n switches
ROUTE = {"0p": "ifip", "90p": "ifqp", "180p": "ifin", "270p": "ifqn",
         "0n": "ifin", "90n": "ifqn", "180n": "ifip", "270n": "ifqp"}
IIP2_TONES_HZ = (2.436e9, 2.444e9)  # IM2 at 8 MHz, wanted IFs at 4 and 12 MHz
STEPS = 400                  # per LO period, about 1 ps


class ModelError(ValueError):
    """Block figures that are missing, garbled or give no physical parameter."""


# BLOCK FIGURES

def read_figures(path, names=()):
    """Read "name = value" lines that a block deck wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ModelError(f"{path}: unparsed line '{line}'")
        try:
            number = float(value)
        except ValueError as error:
            raise ModelError(f"{path}: unparsed value in '{line}'") from error
        if not math.isfinite(number):
            raise ModelError(f"{path}: {name.strip()} is not finite")
        figures[name.strip()] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{path}: {', '.join(missing)} missing")
    return figures


@dataclass
class Branch:
    switch: str
    node: str
    resistance: float        # R_deg + R_on at the on level, ohm
    r_on: float              # ohm, at the gate's on level
    even: float              # c of the branch drop R I + c I^2, ohm/A
    gate: np.ndarray         # gate voltage over one LO period, on the model's time grid
    on_level: float          # gate level where R_on was taken, V

    def conductance(self, channel):
        """Switch conductance over the period: 1/R_on scaled by a nominal unit's channel curve."""
        levels, values = channel
        return np.interp(self.gate, levels, values) / np.interp(self.on_level, levels, values) / self.r_on


@dataclass
class Source:
    """Transconductance stage seen from the core: C_ac in series with R_d beside C_d, C_n at the node."""
    r_drain: float
    c_drain: float
    c_ac: float
    c_node: float

    def admittance(self, omega):
        drain = 1 / (1 / self.r_drain + 1j * omega * self.c_drain)
        return 1 / (drain + 1 / (1j * omega * self.c_ac)) + 1j * omega * self.c_node

    def drain_current(self, short, omega):
        """Drain current that gives the short-circuit current at the core node."""
        drain = 1 / (1 / self.r_drain + 1j * omega * self.c_drain)
        return short * (drain + 1 / (1j * omega * self.c_ac)) / drain


@dataclass
class Blocks:
    period: float
    branches: dict           # switch name: Branch
    c_node: float            # core RF node, F
    c_deg: float             # each deg node, F
    source: Source
    channel: tuple           # (gate level, channel conductance) of a nominal unit at the IF level
    short: complex           # short-circuit current at the core node per volt of source EMF per side, S
    port_short: complex      # port voltage per volt of EMF, core node shorted
    port_slope: complex      # port voltage per volt at the core node, EMF fixed
    gate_ratio: float        # |v_gs| over port voltage per side
    second: dict             # side: even-order drain current coefficient, A/V^2


CORE_NAMES = ["period_s", "ycore_re", "ycore_im", "start_s"] + [
    f"{kind}_{switch}" for switch in SWITCHES for kind in ("rbranch", "ron", "even", "von")]
GM_NAMES = ["short_re", "short_im", "port_short_re", "port_short_im", "port_open_re", "port_open_im",
            "open_re", "open_im", "gate_ratio", "second_p", "second_n"] + [
    f"zsource_{part}_{freq}" for freq in ("8e6", "2.432e9", "7.296e9") for part in ("re", "im")]


def core_capacitance(admittance, omega, r_deg, branches=4):
    """C_x at the RF node and C_deg of each deg node behind its R_deg, from the all-off admittance.

    Y = j w C_x + n / (R_deg + 1/(j w C_deg)); the real part fixes C_deg, the rest is C_x.
    """
    share = admittance.real * r_deg / branches
    if not 0 < share < 1:
        raise ModelError(f"core admittance {admittance:.4g} S gives no deg capacitance")
    product = math.sqrt(share / (1 - share))            # w C_deg R_deg
    c_deg = product / (omega * r_deg)
    c_node = (admittance.imag - branches * omega * c_deg / (1 + product**2)) / omega
    if c_node < 0:
        raise ModelError("core admittance leaves a negative node capacitance")
    return c_node, c_deg


def fit_source(impedances):
    """Source seen from the core, fitted to {frequency: impedance} by least squares on log values."""
    freqs = sorted(impedances)
    low = impedances[freqs[0]]
    c_ac = -1 / (2 * math.pi * freqs[0] * low.imag)
    guess = np.log([max(low.real, 10.0), 100e-15, c_ac, 20e-15])

    def residual(logs):
        source = Source(*np.exp(logs))
        errors = []
        for freq in freqs:
            model = 1 / source.admittance(2 * math.pi * freq)
            errors.extend([(model - impedances[freq]).real / abs(impedances[freq]),
                           (model - impedances[freq]).imag / abs(impedances[freq])])
        return errors

    fit = optimize.least_squares(residual, guess, x_scale=1.0)
    source = Source(*np.exp(fit.x))
    worst = max(abs(e) for e in residual(fit.x))
    if worst > 0.05:
        raise ModelError(f"source impedance fits to {100 * worst:.1f}% only")
    return source


def gate_grid(columns, start, period, steps=STEPS):
    """Each gate's voltage at the middle of every model time step over the period after start."""
    time = columns["time"]
    if time[0] > start or time[-1] < start + period:
        raise ModelError("the gate waveforms do not cover one LO period after the window start")
    middles = start + (np.arange(steps) + 0.5) * period / steps
    return {switch: np.interp(middles, time, columns[f"v(xcore.g{switch})"]) for switch in SWITCHES}


def blocks_from(core, gm, gates, channel):
    """Model parameters from the figures of the core and transconductance block decks.

    gates: the core deck's gate waveforms, {"time": ..., "v(xcore.gSWITCH)": ...}.
    channel: (gate levels, conductance) of a nominal switch unit, rising with the gate.
    """
    period = core["period_s"]
    levels, values = (np.asarray(part, dtype=float) for part in channel)
    if len(levels) < 10 or np.any(np.diff(levels) <= 0) or not values[-1] > 0:
        raise ModelError("the channel curve is not a rising sweep of the gate")
    grid = gate_grid(gates, core["start_s"], period)
    branches = {}
    for switch in SWITCHES:
        resistance = core[f"rbranch_{switch}"]
        r_on = core[f"ron_{switch}"]
        if not 0 < r_on < resistance:
            raise ModelError(f"switch {switch}: R_on {r_on:.4g} ohm against branch {resistance:.4g} ohm")
        on_level = core[f"von_{switch}"]
        if not levels[0] < on_level < levels[-1] or not np.interp(on_level, levels, values) > 0:
            raise ModelError(f"switch {switch}: the on level lies outside the channel curve")
        branches[switch] = Branch(switch, ROUTE[switch], resistance, r_on, core[f"even_{switch}"],
                                  grid[switch], on_level)
    r_deg = float(np.mean([b.resistance - b.r_on for b in branches.values()]))
    c_node, c_deg = core_capacitance(complex(core["ycore_re"], core["ycore_im"]), 2 * math.pi / period, r_deg)
    impedances = {float(freq): complex(gm[f"zsource_re_{freq}"], gm[f"zsource_im_{freq}"])
                  for freq in ("8e6", "2.432e9", "7.296e9")}
    port_short = complex(gm["port_short_re"], gm["port_short_im"])
    port_open = complex(gm["port_open_re"], gm["port_open_im"])
    open_voltage = complex(gm["open_re"], gm["open_im"])
    if open_voltage == 0:
        raise ModelError("the stage gives no open-circuit voltage")
    return Blocks(period, branches, c_node, c_deg, fit_source(impedances), (levels, values),
                  complex(gm["short_re"], gm["short_im"]), port_short, (port_open - port_short) / open_voltage,
                  gm["gate_ratio"], {"p": gm["second_p"], "n": gm["second_n"]})


# SWITCHED NETWORK OF ONE RF SIDE
# The core node x takes the stage through C_ac and reaches each IF node through R_deg, the deg
# node with its capacitance, and the switch, which conducts only within its window. With the IF
# nodes held (the TIA inputs), the network is linear and periodic in the LO. An input at angular
# frequency w gives a state V(t) e^(jwt) with V periodic, and the IF current at w + m w_LO is the
# m-th Fourier coefficient of the switch currents (harmonic transfer of a periodically
# switched linear network, solved exactly between switch events).

class Side:
    """Nodes: 0 drain, 1 core node, 2..5 deg nodes of the four switches on this side."""

    def __init__(self, blocks, side):
        self.period = blocks.period
        self.branches = [blocks.branches[f"{phase}{side}"] for phase in ("0", "90", "180", "270")]
        source = blocks.source
        size = 2 + len(self.branches)
        self.capacitance = np.zeros((size, size))
        self.capacitance[0, 0] = source.c_drain + source.c_ac
        self.capacitance[0, 1] = self.capacitance[1, 0] = -source.c_ac
        self.capacitance[1, 1] = source.c_ac + source.c_node + blocks.c_node
        self.conductance = np.zeros((size, size))
        self.conductance[0, 0] = 1 / source.r_drain
        for index, branch in enumerate(self.branches):
            node = 2 + index
            self.capacitance[node, node] = blocks.c_deg
            g = 1 / (branch.resistance - branch.r_on)
            self.conductance[[1, node], [1, node]] += g
            self.conductance[1, node] -= g
            self.conductance[node, 1] -= g
        # switch conductance at the middle of each time step
        self.switch = np.array([b.conductance(blocks.channel) for b in self.branches]).T
        self.step = self.period / len(self.switch)
        self._steps = {}

    def _transitions(self, omega):
        """Exact one-step propagation of V' = A V + C^-1 b for every time step, cached per frequency.

        With A = W diag(l) W^-1 a step of length h propagates by W diag(e^(l h)) W^-1 and
        integrates a constant forcing by W diag((e^(l h) - 1) / l) W^-1.
        """
        if omega not in self._steps:
            size = self.capacitance.shape[0]
            inverse = np.linalg.inv(self.capacitance)
            conductance = np.repeat(self.conductance[None].astype(complex), len(self.switch), axis=0)
            conductance[:, range(2, size), range(2, size)] += self.switch
            systems = -inverse @ (conductance + 1j * omega * self.capacitance)
            values, vectors = np.linalg.eig(systems)
            if np.min(np.abs(values)) == 0:
                raise ModelError("the switched network has a pole at the input frequency")
            inverses = np.linalg.inv(vectors)
            grow = np.exp(values * self.step)
            propagate = np.einsum("sij,sj,sjk->sik", vectors, grow, inverses)
            integrate = np.einsum("sij,sj,sjk->sik", vectors, (grow - 1) / values, inverses) @ inverse
            self._steps[omega] = list(zip(propagate, integrate))
        return self._steps[omega]

    def solve(self, omega, drain=0.0, emf=None, harmonics=(0,)):
        """Periodic steady state for one input.

        drain: current phasor into the drain node. emf: array (time step, branch) of EMFs in
        series with the switches, or None. Returns the IF currents {node: {m: phasor}}, the
        branch currents (time step, branch) and the core node's voltage at the input frequency.
        """
        size = self.capacitance.shape[0]
        count = len(self.switch)
        emfs = np.zeros((count, len(self.branches)), dtype=complex) if emf is None else np.asarray(emf)
        forcing = np.zeros((count, size), dtype=complex)
        forcing[:, 0] = drain
        forcing[:, 2:] = emfs * self.switch
        steps = self._transitions(omega)

        # periodic start: X0 = (I - Phi)^-1 X(T) from a zero start
        state = np.zeros(size, dtype=complex)
        monodromy = np.eye(size, dtype=complex)
        for (propagate, integrate), kick in zip(steps, forcing):
            state = propagate @ state + integrate @ kick
            monodromy = propagate @ monodromy
        state = np.linalg.solve(np.eye(size) - monodromy, state)

        branch = np.zeros((count, len(self.branches)), dtype=complex)
        node = 0j
        for index, ((propagate, integrate), kick) in enumerate(zip(steps, forcing)):
            after = propagate @ state + integrate @ kick
            branch[index] = self.switch[index] * ((state[2:] + after[2:]) / 2 - emfs[index])
            node += (state[1] + after[1]) / 2 / count
            state = after
        middles = (np.arange(count) + 0.5) / count
        currents = {node: {m: 0j for m in harmonics} for node in IF_NODES}
        for column, b in enumerate(self.branches):
            for m in harmonics:
                currents[b.node][m] += np.mean(branch[:, column] * np.exp(-2j * math.pi * m * middles))
        return currents, branch, node


def _add(total, part):
    for node, harmonics in part.items():
        for m, value in harmonics.items():
            total[node][m] = total[node].get(m, 0j) + value


def _paths(currents, m):
    """Differential half currents (I, Q) into the TIA inputs at harmonic m."""
    return ((currents["ifip"][m] - currents["ifin"][m]) / 2,
            (currents["ifqp"][m] - currents["ifqn"][m]) / 2)


class Model:
    def __init__(self, blocks):
        self.blocks = blocks
        self.sides = {"p": Side(blocks, "p"), "n": Side(blocks, "n")}

    # CONVERSION

    def rf_solve(self, rf_hz):
        """IF currents, branch currents and the port voltage for 1 V of source EMF per side at rf_hz."""
        omega = 2 * math.pi * rf_hz
        drain = self.blocks.source.drain_current(self.blocks.short, omega)
        total = {node: {} for node in IF_NODES}
        branches = {}
        port = 0j
        for side, sign in (("p", 1), ("n", -1)):
            currents, branches[side], node = self.sides[side].solve(omega, drain=sign * drain, harmonics=(-1,))
            _add(total, currents)
            # the stage is a linear two-port, so its port voltage follows the core node's voltage
            side_voltage = sign * self.blocks.port_short + self.blocks.port_slope * node
            port += sign * side_voltage / 2
        return total, branches, port

    def norton(self, if_hz):
        """Differential half currents (I, Q) at the IF per volt of EMF per side, RF above the LO."""
        currents, _, _ = self.rf_solve(LO_HZ + if_hz)
        return _paths(currents, -1)

    def share(self, if_hz):
        """k: the IF current over what an ideal 25% mixer makes of the short-circuit current."""
        current, _ = self.norton(if_hz)
        return abs(current) / (math.sqrt(2) / math.pi * abs(self.blocks.short))

    def gains(self, if_hz, transimpedance):
        """RF port to TIA output voltage gain (I, Q), both differential; transimpedance is v_out,diff over I."""
        currents, _, port = self.rf_solve(LO_HZ + if_hz)
        return tuple(abs(current * transimpedance) / abs(2 * port) for current in _paths(currents, -1))

    def mixer_resistance(self, if_hz):
        """Differential resistance that the switched core presents at the I inputs."""
        omega = 2 * math.pi * if_hz
        total = {node: {} for node in IF_NODES}
        for side in ("p", "n"):
            nodes = [b.node for b in self.sides[side].branches]
            level = {"ifip": 0.5, "ifin": -0.5}
            volts = np.array([level.get(node, 0.0) for node in nodes], dtype=complex)
            currents, _, _ = self.sides[side].solve(omega, emf=np.tile(volts, (len(self.sides[side].switch), 1)))
            _add(total, currents)
        admittance = -(total["ifip"][0] - total["ifin"][0]) / 2
        if not admittance.real > 0:
            raise ModelError("the core presents no positive conductance at the IF")
        return 1 / admittance.real

    # SECOND ORDER

    def im2_terms(self, tones_hz=IIP2_TONES_HZ):
        """IM2 half currents (I, Q) per square volt of source EMF per side, for each term.

        switch: the even-order drop c I^2 of each branch (R_on against R_deg), an EMF in series
        with the branch at the difference frequency. duty: the common-mode low-frequency drain
        current of the stage, which reaches the IF only through unequal windows. gm: the
        stage's own differential low-frequency drain current, from its two sides' mismatch.
        """
        low, high = tones_hz
        beat = 2 * math.pi * (high - low)
        _, first, _ = self.rf_solve(low)
        _, second, _ = self.rf_solve(high)
        terms = {}

        total = {node: {} for node in IF_NODES}
        for side in ("p", "n"):
            network = self.sides[side]
            even = np.array([b.even for b in network.branches])
            currents, _, _ = network.solve(beat, emf=even * np.conj(first[side]) * second[side])
            _add(total, currents)
        terms["switch"] = _paths(total, 0)

        # gate-source swing per volt of EMF, from the port voltage of the wanted solve
        _, _, port = self.rf_solve(high)
        swing = self.blocks.gate_ratio * abs(port)
        coefficient = {side: self.blocks.second[side] * swing**2 for side in ("p", "n")}
        common = (coefficient["p"] + coefficient["n"]) / 2
        difference = (coefficient["p"] - coefficient["n"]) / 2
        for term, drains in (("duty", {"p": common, "n": common}), ("gm", {"p": difference, "n": -difference})):
            total = {node: {} for node in IF_NODES}
            for side in ("p", "n"):
                currents, _, _ = self.sides[side].solve(beat, drain=drains[side])
                _add(total, currents)
            terms[term] = _paths(total, 0)
        return terms

    def iip2(self, tones_hz=IIP2_TONES_HZ):
        """IIP2 in dBm of available power per tone, worst of I and Q, with each term's own figure."""
        low, high = tones_hz
        wanted = self.norton(high - low)
        terms = self.im2_terms(tones_hz)
        terms["total"] = tuple(sum(terms[name][path] for name in ("switch", "duty", "gm")) for path in (0, 1))
        return {name: min(intercept_dbm(wanted[path], terms[name][path]) for path in (0, 1)) for name in terms}


def intercept_dbm(wanted, im2):
    """IIP2 from the wanted current per volt and the IM2 current per square volt of EMF per side.

    They are equal at an EMF of |wanted / im2| per side, and a 100 ohm differential source of
    EMF a per side has a^2 / 200 W available.
    """
    if im2 == 0:
        return math.inf
    emf = abs(wanted / im2)
    return 10 * math.log10(emf**2 / 200 / 1e-3)


# NOISE

BOLTZMANN = 1.380649e-23


def tia_share(output_density, current, transimpedance, temperature_c, source_ohm=100.0):
    """The TIA's share of F - 1: its output noise over what the source resistor gives, DSB.

    current is the IF half current per volt of EMF per side, so the EMF across the 100 ohm source
    is 2 V and the source's output density is 2 (sidebands) 4kTR |Z_T I / 2|^2.
    """
    source = 2 * 4 * BOLTZMANN * (temperature_c + 273.15) * source_ohm * abs(transimpedance * current / 2) ** 2
    if not source > 0:
        raise ModelError("the source gives no output noise")
    return output_density / source
