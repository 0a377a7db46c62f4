"""Behavioural model of the receiver: gain, IF response, mixer resistance, noise, IIP2 and its terms."""

import cmath
import math
import os
from dataclasses import dataclass
from pathlib import Path

# One BLAS thread, because the model's matrices are small and further threads only spin and
# add CPU time. The setting counts only before numpy loads, and the model benches import this
# module first.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy import linalg, optimize

LO_HZ = 2.432e9
SWITCHES = ("0p", "0n", "90p", "90n", "180p", "180n", "270p", "270n")
IF_NODES = ("ifip", "ifin", "ifqp", "ifqn")
# IF node of each switch; mixp feeds the p switches and mixn the n switches
ROUTE = {"0p": "ifip", "90p": "ifqp", "180p": "ifin", "270p": "ifqn",
         "0n": "ifin", "90n": "ifqn", "180n": "ifip", "270n": "ifqp"}
IIP2_TONES_HZ = (2.472e9, 2.480e9)  # IM2 at 8 MHz, the tones' IFs at 40 and 48 MHz
STEPS = 400                  # per LO period, about 1 ps
HARMONICS = 3                # IF-node voltages at f + m f_LO for |m| up to this
BALANCED = (1.0, -1.0)       # source EMF of the p and n sides
MODES = ("dm", "cm")         # stage drive in antiphase and in phase
TERMS = ("switch", "duty", "gm", "if_swing", "tia")
# parts of the TIA's input currents at the low tone, then the high one: d differential, c common-mode
PRODUCTS = ("dd", "dc", "cd", "cc")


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
        levels, values = channel[0], channel[1]
        return np.interp(self.gate, levels, values) / np.interp(self.on_level, levels, values) / self.r_on

    def resistance_slope(self, channel):
        """dR_on/dV against the channel's own level over the period, ohm/V.

        The nominal unit's conductance slope is scaled as the conductance is. A switch with no
        conductance at all has no R_on to move, so it gets none.
        """
        levels, values, slopes = channel
        scale = np.interp(self.on_level, levels, values) * self.r_on
        conductance = self.conductance(channel)
        slope = -np.interp(self.gate, levels, slopes) / scale
        return np.divide(slope, conductance**2, out=np.zeros_like(conductance), where=conductance > 0)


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
class Stage:
    """Transconductance stage as a two-port, per volt of source EMF per side; keys (mode, side)."""
    short: dict              # short-circuit current into the core node, A
    port: dict               # port voltage, core nodes shorted
    slope: dict              # port voltage per volt at the core nodes, moved in that mode
    gate: dict               # side: gate voltage per volt at (own port, other port)
    second: dict             # side: even-order drain current coefficient, A/V^2

    @staticmethod
    def modes(drive):
        p, n = drive
        return {"dm": (p - n) / 2, "cm": (p + n) / 2}

    def short_current(self, side, drive):
        modes = self.modes(drive)
        return sum(self.short[mode, side] * modes[mode] for mode in MODES)

    def ports(self, drive, nodes):
        """Port voltage of each side with the core nodes at {side: phasor}."""
        modes = self.modes(drive)
        result = {}
        for side, other in (("p", "n"), ("n", "p")):
            own = (self.slope["dm", side] + self.slope["cm", side]) / 2
            cross = (self.slope["cm", side] - self.slope["dm", side]) / 2
            result[side] = (sum(self.port[mode, side] * modes[mode] for mode in MODES)
                            + own * nodes[side] + cross * nodes[other])
        return result

    def gate_source(self, ports):
        """Gate-source voltage of each side's device from the port voltages."""
        return {side: self.gate[side][0] * ports[side] + self.gate[side][1] * ports[other] - ports[side]
                for side, other in (("p", "n"), ("n", "p"))}


@dataclass
class Load:
    """What the core meets at the IF nodes of one path: a TIA with its loads, C_c and the switches off.

    Positive frequencies from hz[0] to hz[-1] only. A negative frequency takes the conjugate.
    """
    hz: np.ndarray
    differential: np.ndarray     # v_p - v_n per unit current into p and out of n, ohm
    common: np.ndarray           # v per unit current into each input, ohm
    transimpedance: np.ndarray   # differential output per unit current into p and out of n, ohm

    def __post_init__(self):
        self.hz = np.asarray(self.hz, dtype=float)
        arrays = [np.asarray(values, dtype=complex) for values in
                  (self.differential, self.common, self.transimpedance)]
        if self.hz.ndim != 1 or len(self.hz) < 2 or not self.hz[0] > 0 or np.any(np.diff(self.hz) <= 0):
            raise ModelError("the load is not a rising sweep of positive frequencies")
        if any(values.shape != self.hz.shape or not np.all(np.isfinite(values)) for values in arrays):
            raise ModelError("the load's values do not match its sweep")
        self.differential, self.common, self.transimpedance = arrays

    def _at(self, values, freq):
        size = abs(freq)
        if not self.hz[0] <= size <= self.hz[-1]:
            raise ModelError(f"{freq:.6g} Hz lies outside the load's sweep")
        position = math.log(size)
        logs = np.log(self.hz)
        value = complex(np.interp(position, logs, values.real), np.interp(position, logs, values.imag))
        return value if freq > 0 else value.conjugate()

    def matrix(self, freq):
        """Impedance matrix of the p and n inputs at freq."""
        differential = self._at(self.differential, freq)
        common = self._at(self.common, freq)
        own = (common + differential / 2) / 2
        cross = (common - differential / 2) / 2
        return np.array([[own, cross], [cross, own]])

    def transimpedance_at(self, freq):
        return self._at(self.transimpedance, freq)


@dataclass
class TiaProducts:
    """The TIA's own product at the tones' difference frequency, in V/A^2, with its inputs open there.

    Each dict maps PRODUCTS to the phasor per conj(X_low) Y_high, X and Y being the parts named
    by the product of the half difference and half sum of the currents into the two inputs.
    """
    low_hz: float
    high_hz: float
    output: dict             # differential output
    differential: dict       # v_p - v_n at the inputs
    common: dict             # (v_p + v_n) / 2 at the inputs

    def __post_init__(self):
        if not 0 < self.low_hz < self.high_hz:
            raise ModelError("the TIA's products need two rising tone frequencies")
        for name in ("output", "differential", "common"):
            values = getattr(self, name)
            if set(values) != set(PRODUCTS):
                raise ModelError(f"the TIA's {name} products are not {', '.join(PRODUCTS)}")
            if not all(cmath.isfinite(complex(value)) for value in values.values()):
                raise ModelError(f"a TIA {name} product is not finite")

    def at(self, low, high):
        """Output, differential and common-mode input products for parts (d, c) at each tone."""
        parts = {"d": (low[0], high[0]), "c": (low[1], high[1])}
        weights = {product: np.conj(parts[product[0]][0]) * parts[product[1]][1] for product in PRODUCTS}
        return tuple(sum(values[product] * weights[product] for product in PRODUCTS)
                     for values in (self.output, self.differential, self.common))


@dataclass
class Blocks:
    period: float
    branches: dict           # switch name: Branch
    c_node: float            # core RF node, F
    c_deg: float             # each deg node, F
    source: Source
    channel: tuple           # (gate level, conductance, its slope against the channel level) of a nominal unit
    stage: Stage


CORE_NAMES = ["period_s", "ycore_re", "ycore_im", "start_s"] + [
    f"{kind}_{switch}" for switch in SWITCHES for kind in ("rbranch", "ron", "even", "von")]
GM_NAMES = [f"{quantity}_{part}_{side}_{mode}" for quantity in ("short", "port", "gate", "portopen", "open")
            for part in ("re", "im") for side in ("p", "n") for mode in MODES] + ["second_p", "second_n"] + [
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


def stage_from(gm):
    """The stage's two-port from the figures of its block deck."""
    def phasor(quantity, side, mode):
        return complex(gm[f"{quantity}_re_{side}_{mode}"], gm[f"{quantity}_im_{side}_{mode}"])

    short, port, slope = {}, {}, {}
    for mode in MODES:
        for side in ("p", "n"):
            short[mode, side] = phasor("short", side, mode)
            port[mode, side] = phasor("port", side, mode)
            opened = phasor("open", side, mode)
            if opened == 0:
                raise ModelError(f"the stage gives no open-circuit voltage in {mode} on side {side}")
            slope[mode, side] = (phasor("portopen", side, mode) - port[mode, side]) / opened

    # each gate follows its own port through C_gs and the other port through C_cp
    gate = {}
    for side, other in (("p", "n"), ("n", "p")):
        matrix = np.array([[port["dm", side], port["dm", other]], [port["cm", side], port["cm", other]]])
        if abs(np.linalg.det(matrix)) < 1e-9 * np.max(np.abs(matrix)) ** 2:
            raise ModelError("the two drive modes do not separate the ports")
        values = [phasor("gate", side, "dm"), phasor("gate", side, "cm")]
        gate[side] = tuple(complex(value) for value in np.linalg.solve(matrix, values))
    return Stage(short, port, slope, gate, {"p": gm["second_p"], "n": gm["second_n"]})


def blocks_from(core, gm, gates, channel):
    """Model parameters from the figures of the core and transconductance block decks.

    gates: the core deck's gate waveforms, {"time": ..., "v(xcore.gSWITCH)": ...}.
    channel: (gate levels, conductance, its slope against the channel level) of a nominal switch
    unit, rising with the gate.
    """
    period = core["period_s"]
    if len(channel) != 3:
        raise ModelError("the channel curve needs levels, conductance and slope")
    levels, values, slopes = (np.asarray(part, dtype=float) for part in channel)
    if len(levels) < 10 or np.any(np.diff(levels) <= 0) or not values[-1] > 0:
        raise ModelError("the channel curve is not a rising sweep of the gate")
    if slopes.shape != levels.shape or not np.all(np.isfinite(slopes)):
        raise ModelError("the channel slope does not match its curve")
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
    return Blocks(period, branches, c_node, c_deg, fit_source(impedances), (levels, values, slopes),
                  stage_from(gm))


def drive(balance_db=0.0, tilt_deg=0.0):
    """Source EMFs (p, n) of an RF drive unequal between its sides, 1 V per side differentially.

    The p side carries the square root of the amplitude ratio and half the tilt ahead, the n side
    the rest, both against the ideal antiphase drive.
    """
    if not (math.isfinite(balance_db) and math.isfinite(tilt_deg)):
        raise ModelError("the drive's imbalance is not finite")
    ratio = math.sqrt(10 ** (balance_db / 20))
    half = math.radians(tilt_deg) / 2
    p = ratio * cmath.exp(1j * half)
    n = -cmath.exp(-1j * half) / ratio
    scale = abs(p - n) / 2
    return p / scale, n / scale


def beat_product(x_low, y_low, x_high, y_high):
    """Envelope at the difference frequency of x y, for x and y each the sum of two tones' parts.

    Each argument is a complex envelope of the real signal Re(X e^(jwt)) at its tone.
    """
    return (np.conj(x_low) * y_high + x_high * np.conj(y_low)) / 2


# SWITCHED NETWORK OF ONE RF SIDE
# The core node x takes the stage through C_ac and reaches each IF node through R_deg, the deg
# node with its capacitance, and the switch, which conducts only within its window. With the IF
# nodes as sources in series with the switches, the network is linear and periodic in the LO. An
# input at angular frequency w gives a state V(t) e^(jwt) with V periodic, and the IF current at
# w + m w_LO is the m-th Fourier coefficient of the switch currents (harmonic transfer of a
# periodically switched linear network, solved exactly between switch events).

class Side:
    """Nodes: 0 drain, 1 core node, 2..5 deg nodes of the four switches on this side."""

    def __init__(self, blocks, side):
        self.period = blocks.period
        self.branches = [blocks.branches[f"{phase}{side}"] for phase in ("0", "90", "180", "270")]
        self.nodes = [IF_NODES.index(branch.node) for branch in self.branches]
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
        # switch conductance and its resistance slope at the middle of each time step
        self.switch = np.array([b.conductance(blocks.channel) for b in self.branches]).T
        self.resistance_slope = np.array([b.resistance_slope(blocks.channel) for b in self.branches]).T
        self.middles = (np.arange(len(self.switch)) + 0.5) / len(self.switch)
        self.step = self.period / len(self.switch)
        self._steps = {}

    def _transitions(self, omega):
        """Exact one-step propagation of V' = A V + C^-1 b for every time step, cached per frequency.

        With A = W diag(l) W^-1 a step of length h propagates by W diag(e^(l h)) W^-1 and
        integrates a constant forcing by W diag((e^(l h) - 1) / l) W^-1. The last item factors
        I - Phi, Phi being the propagation over one period.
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
            monodromy = np.eye(size, dtype=complex)
            for matrix in propagate:
                monodromy = matrix @ monodromy
            self._steps[omega] = (propagate, integrate, linalg.lu_factor(np.eye(size) - monodromy))
        return self._steps[omega]

    def solve(self, omega, drain=0.0, emf=None, orders=(0,), currents=None):
        """Periodic steady state for one input or a batch of them.

        drain: current phasor into the drain node, one for each input or one for all. emf: array
        ([input,] time step, branch) of EMFs in series with the switches, or None. currents: array
        (input, time step, node) of current envelopes into the nodes, or None. Returns the IF
        currents (input, IF node, order), the branch currents (input, time step, branch) and the
        core node's voltage (input,) at the input frequency.
        """
        count, size = len(self.switch), self.capacitance.shape[0]
        emfs = np.zeros((1, count, len(self.branches)), dtype=complex) if emf is None else np.asarray(emf, complex)
        if emfs.ndim == 2:
            emfs = emfs[None]
        drains = np.atleast_1d(np.asarray(drain, dtype=complex))
        injected = np.zeros((1, count, size), dtype=complex) if currents is None else np.asarray(currents, complex)
        inputs = max(len(emfs), len(drains), len(injected))
        emfs = np.broadcast_to(emfs, (inputs, count, len(self.branches)))
        drains = np.broadcast_to(drains, (inputs,))
        injected = np.broadcast_to(injected, (inputs, count, size))
        forcing = injected.transpose(1, 2, 0).copy()
        forcing[:, 0, :] += drains
        forcing[:, 2:, :] += (emfs * self.switch).transpose(1, 2, 0)
        propagate, integrate, periodic = self._transitions(omega)
        kicks = np.einsum("sij,sjk->sik", integrate, forcing)

        # periodic start: X0 = (I - Phi)^-1 X(T) from a zero start
        state = np.zeros((size, inputs), dtype=complex)
        for matrix, kick in zip(propagate, kicks):
            state = matrix @ state + kick
        state = linalg.lu_solve(periodic, state)

        deg = np.empty((count, len(self.branches), inputs), dtype=complex)
        node = np.zeros(inputs, dtype=complex)
        for index, (matrix, kick) in enumerate(zip(propagate, kicks)):
            after = matrix @ state + kick
            middle = (state + after) / 2
            deg[index] = middle[2:]
            node += middle[1]
            state = after
        branch = self.switch * (deg.transpose(2, 0, 1) - emfs)
        phases = np.exp(-2j * math.pi * np.outer(self.middles, orders)) / count
        each = np.einsum("itb,to->ibo", branch, phases)
        currents = np.zeros((inputs, len(IF_NODES), len(orders)), dtype=complex)
        for column, index in enumerate(self.nodes):
            currents[:, index] += each[:, column]
        return currents, branch, node / count

    def impulses(self, omega, orders):
        """IF currents (IF node, order, node, time step) for a unit current into one node in one step.

        The periodic solution of solve for every node and step at once, each input kicked at its
        own step only, so no forcing array of steps by inputs is needed.
        """
        count, size = len(self.switch), self.capacitance.shape[0]
        propagate, integrate, periodic = self._transitions(omega)
        state = np.zeros((size, count * size), dtype=complex)
        for step, matrix in enumerate(propagate):
            state = matrix @ state
            state[:, step * size:(step + 1) * size] += integrate[step]
        state = linalg.lu_solve(periodic, state)

        phases = np.exp(-2j * math.pi * np.outer(self.middles, orders)) / count
        each = np.zeros((len(self.branches), len(orders), count * size), dtype=complex)
        for step, matrix in enumerate(propagate):
            after = matrix @ state
            after[:, step * size:(step + 1) * size] += integrate[step]
            branch = self.switch[step][:, None] * (state[2:] + after[2:]) / 2
            each += phases[step][None, :, None] * branch[:, None, :]
            state = after
        currents = np.zeros((len(IF_NODES), len(orders), count * size), dtype=complex)
        for column, index in enumerate(self.nodes):
            currents[index] += each[column]
        return currents.reshape(len(IF_NODES), len(orders), count, size).transpose(0, 1, 3, 2)

    def waves(self, voltages, orders):
        """Each branch's IF-node voltage over the period, from phasors (IF node, order)."""
        phases = np.exp(2j * math.pi * np.outer(self.middles, orders))
        return (phases @ voltages.T)[:, self.nodes]


@dataclass
class Solution:
    currents: np.ndarray     # (IF node, order) into the load
    voltages: np.ndarray     # (IF node, order) at the IF nodes
    branches: dict           # side: (time step, branch) currents
    nodes: dict              # side: core node voltage at the input frequency


class Model:
    def __init__(self, blocks, load=None, harmonics=HARMONICS, tia=None):
        """load: the IF load of each path (Load), or None for ideal virtual grounds.

        tia: the TIA's own second-order products (TiaProducts), or None for a linear TIA.
        """
        self.blocks = blocks
        self.load = load
        self.tia = tia
        self.orders = np.arange(-harmonics, harmonics + 1)
        self.sides = {"p": Side(blocks, "p"), "n": Side(blocks, "n")}
        self._responses = {}

    def _index(self, node, order):
        if abs(order) > self.orders[-1]:
            raise ModelError(f"order {order} lies beyond the model's {self.orders[-1]} harmonics")
        return node * len(self.orders) + order + self.orders[-1]

    def paths(self, currents, order):
        """Differential half currents (I, Q) at one order, from currents (IF node, order)."""
        flat = currents.reshape(-1)
        i = [flat[self._index(node, order)] for node in range(len(IF_NODES))]
        return (i[0] - i[1]) / 2, (i[2] - i[3]) / 2

    # IF CLOSURE

    def response(self, freq):
        """The core's own admittance at the IF nodes for an input at freq, cached.

        Column (node, order) holds the currents into every IF node and order, and each side's
        branch currents and core node voltage, for 1 V on that node at freq + order f_LO.
        """
        if freq not in self._responses:
            omega = 2 * math.pi * freq
            columns = [(node, order) for node in range(len(IF_NODES)) for order in self.orders]
            admittance = np.zeros((len(columns), len(columns)), dtype=complex)
            sides = {}
            for side, network in self.sides.items():
                emf = np.zeros((len(columns), len(network.switch), len(network.branches)), dtype=complex)
                for column, (node, order) in enumerate(columns):
                    emf[column, :, network.nodes.index(node)] = np.exp(2j * math.pi * order * network.middles)
                currents, branch, core = network.solve(omega, emf=emf, orders=self.orders)
                admittance += currents.reshape(len(columns), -1).T
                sides[side] = (branch, core)
            self._responses[freq] = admittance, sides
        return self._responses[freq]

    def impedance(self, freq):
        """The load at every IF node and order for an input at freq, block-diagonal in the orders."""
        count = len(self.orders)
        matrix = np.zeros((len(IF_NODES) * count,) * 2, dtype=complex)
        for position, order in enumerate(self.orders):
            block = self.load.matrix(freq + order * LO_HZ)
            for path in (0, 1):
                for row in (0, 1):
                    for column in (0, 1):
                        matrix[(2 * path + row) * count + position,
                               (2 * path + column) * count + position] = block[row, column]
        return matrix

    def if_voltages(self, freq, currents):
        """IF-node voltages (node and order[, input]) from the currents I0 into ideal grounds."""
        impedance = self.impedance(freq)
        admittance, _ = self.response(freq)
        return np.linalg.solve(np.eye(len(admittance)) - impedance @ admittance, impedance @ currents)

    def closed(self, freq, drains=None, emfs=None):
        """Periodic steady state of both sides with the IF nodes closed through the load.

        The currents I0 that the core drives into ideal grounds, its admittance A and the load Z
        give the IF-node voltages from (1 - Z A) V = Z I0, and the load takes I0 + A V.
        """
        omega = 2 * math.pi * freq
        drains, emfs = drains or {}, emfs or {}
        count = len(IF_NODES) * len(self.orders)
        currents = np.zeros(count, dtype=complex)
        branches, nodes = {}, {}
        for side, network in self.sides.items():
            part, branch, core = network.solve(omega, drain=drains.get(side, 0.0), emf=emfs.get(side),
                                               orders=self.orders)
            currents += part[0].reshape(-1)
            branches[side], nodes[side] = branch[0], core[0]
        voltages = np.zeros(count, dtype=complex)
        if self.load is not None:
            voltages = self.if_voltages(freq, currents)
            admittance, responses = self.response(freq)
            currents = currents + admittance @ voltages
            for side, (branch, core) in responses.items():
                branches[side] = branches[side] + np.einsum("c,ctb->tb", voltages, branch)
                nodes[side] = nodes[side] + core @ voltages
        shape = (len(IF_NODES), len(self.orders))
        return Solution(currents.reshape(shape), voltages.reshape(shape), branches, nodes)

    # CONVERSION

    def rf_solve(self, rf_hz, drive=BALANCED):
        """Solution and port voltages {side: phasor} for source EMFs drive (p, n) at rf_hz."""
        omega = 2 * math.pi * rf_hz
        stage = self.blocks.stage
        drains = {side: self.blocks.source.drain_current(stage.short_current(side, drive), omega)
                  for side in ("p", "n")}
        solution = self.closed(rf_hz, drains=drains)
        # the stage is a linear two-port, so its port voltages follow the core nodes' voltages
        return solution, stage.ports(drive, solution.nodes)

    def norton(self, if_hz):
        """Differential half currents (I, Q) into the load at the IF per volt of EMF per side, RF above the LO."""
        solution, _ = self.rf_solve(LO_HZ + if_hz)
        return self.paths(solution.currents, -1)

    def share(self, if_hz):
        """k: the IF current over what an ideal 25% mixer makes of the short-circuit current."""
        current, _ = self.norton(if_hz)
        return abs(current) / (math.sqrt(2) / math.pi * abs(self.blocks.stage.short["dm", "p"]))

    def gains(self, if_hz, transimpedance):
        """RF port to TIA output voltage gain (I, Q), both differential; transimpedance is v_out,diff over I."""
        solution, ports = self.rf_solve(LO_HZ + if_hz)
        port = (ports["p"] - ports["n"]) / 2
        return tuple(abs(current * transimpedance) / abs(2 * port) for current in self.paths(solution.currents, -1))

    def mixer_resistance(self, if_hz):
        """Differential resistance that the switched core presents at the I inputs.

        Every other IF node and order is closed through the load, or held, without one.
        """
        admittance, _ = self.response(if_hz)
        inputs = [self._index(0, 0), self._index(1, 0)]
        rest = [index for index in range(len(admittance)) if index not in inputs]
        volts = np.array([0.5, -0.5], dtype=complex)
        currents = admittance[np.ix_(inputs, inputs)] @ volts
        if self.load is not None:
            impedance = self.impedance(if_hz)[np.ix_(rest, rest)]
            others = np.linalg.solve(np.eye(len(rest)) - impedance @ admittance[np.ix_(rest, rest)],
                                     impedance @ admittance[np.ix_(rest, inputs)] @ volts)
            currents = currents + admittance[np.ix_(inputs, rest)] @ others
        conductance = -(currents[0] - currents[1]) / 2
        if not conductance.real > 0:
            raise ModelError("the core presents no positive conductance at the IF")
        return 1 / conductance.real

    # SECOND ORDER

    def im2_terms(self, tones_hz=IIP2_TONES_HZ, drive=BALANCED):
        """IM2 half currents (I, Q) into the load per square volt of source EMF per side, for each term.

        switch: the even-order drop c I^2 of each branch (R_on against R_deg), an EMF in series
        with the branch at the difference frequency. duty: the common-mode low-frequency drain
        current of the stage, which reaches the IF only through unequal windows. gm: the
        stage's own differential low-frequency drain current, from its two sides' mismatch or an
        unequal drive. if_swing: each switch's R_on moved by its IF node's voltage at one tone,
        times its current at the other. tia: the TIA's own product of its input currents at the
        two tones, from its open-input output and input voltages at the difference frequency.
        """
        low, high = tones_hz
        beat = high - low
        first, first_ports = self.rf_solve(low, drive)
        second, second_ports = self.rf_solve(high, drive)
        terms = {}

        # c comes from DC runs with the IF nodes held at vcm, so it holds the channel's response
        # to its own drop alone, and the IF swing below is not counted twice.
        emfs = {}
        for side, network in self.sides.items():
            even = np.array([b.even for b in network.branches])
            emfs[side] = even * beat_product(first.branches[side], first.branches[side],
                                             second.branches[side], second.branches[side])
        terms["switch"] = self.paths(self.closed(beat, emfs=emfs).currents, 0)

        emfs = {}
        for side, network in self.sides.items():
            emfs[side] = network.resistance_slope * beat_product(
                network.waves(first.voltages, self.orders), first.branches[side],
                network.waves(second.voltages, self.orders), second.branches[side])
        terms["if_swing"] = self.paths(self.closed(beat, emfs=emfs).currents, 0)

        # the drain current that the stage's even order adds leaves the drain node
        low_gates = self.blocks.stage.gate_source(first_ports)
        high_gates = self.blocks.stage.gate_source(second_ports)
        coefficient = {side: -self.blocks.stage.second[side] * beat_product(
            low_gates[side], low_gates[side], high_gates[side], high_gates[side]) for side in ("p", "n")}
        common = (coefficient["p"] + coefficient["n"]) / 2
        difference = (coefficient["p"] - coefficient["n"]) / 2
        for term, drains in (("duty", {"p": common, "n": common}), ("gm", {"p": difference, "n": -difference})):
            terms[term] = self.paths(self.closed(beat, drains=drains).currents, 0)

        terms["tia"] = self.tia_term((low, first), (high, second), beat)
        return {name: terms[name] for name in TERMS}

    def tia_term(self, low, high, beat):
        """IM2 half currents (I, Q) that the TIA's own second order gives, referred into the load.

        low, high: (RF frequency, Solution) of each tone. The TIA is a Thevenin source at its
        inputs at the beat with an open-circuit output of its own, so the core, which loads the
        inputs there, moves what reaches the output. Output = Z_T I + v_out,open, so the current
        equivalent is I + v_out,open / Z_T.
        """
        if self.tia is None or self.load is None:
            return 0j, 0j
        parts = []
        for (rf_hz, solution), wanted in ((low, self.tia.low_hz), (high, self.tia.high_hz)):
            order = -round(rf_hz / LO_HZ)
            if_hz = rf_hz + order * LO_HZ
            if not math.isclose(if_hz, wanted, rel_tol=1e-6):
                raise ModelError(f"the TIA's products hold {wanted:g} Hz, not {if_hz:g} Hz")
            self._index(0, order)
            parts.append(solution.currents[:, order + self.orders[-1]])
        count = len(IF_NODES) * len(self.orders)
        opened = np.zeros(count, dtype=complex)
        outputs = []
        for path in (0, 1):
            p, n = 2 * path, 2 * path + 1
            low_parts, high_parts = (((c[p] - c[n]) / 2, (c[p] + c[n]) / 2) for c in parts)
            output, differential, common = self.tia.at(low_parts, high_parts)
            opened[self._index(p, 0)] = common + differential / 2
            opened[self._index(n, 0)] = common - differential / 2
            outputs.append(output)
        admittance, _ = self.response(beat)
        voltages = np.linalg.solve(np.eye(count) - self.impedance(beat) @ admittance, opened)
        into_load = self.paths(admittance @ voltages, 0)
        transimpedance = self.load.transimpedance_at(beat)
        return tuple(into_load[path] + outputs[path] / transimpedance for path in (0, 1))

    def intercepts(self, tones_hz=IIP2_TONES_HZ, drive=BALANCED):
        """IIP2 in dBm of available power per tone, (I, Q), for the total and for each term."""
        low, high = tones_hz
        wanted = self.norton(high - low)
        terms = self.im2_terms(tones_hz, drive)
        terms["total"] = tuple(sum(terms[name][path] for name in TERMS) for path in (0, 1))
        return {name: tuple(intercept_dbm(wanted[path], values[path]) for path in (0, 1))
                for name, values in terms.items()}

    def iip2(self, tones_hz=IIP2_TONES_HZ, drive=BALANCED):
        """IIP2 in dBm of available power per tone, worst of I and Q, with each term's own figure."""
        return {name: min(values) for name, values in self.intercepts(tones_hz, drive).items()}

    # NOISE

    def path_map(self, if_hz):
        """Half currents of both paths into the load at if_hz, (path, node and order), as a map from
        the currents that the core drives into ideal grounds."""
        count = len(IF_NODES) * len(self.orders)
        rows = np.zeros((2, count))
        for path in (0, 1):
            rows[path, self._index(2 * path, 0)] = 0.5
            rows[path, self._index(2 * path + 1, 0)] = -0.5
        if self.load is None:
            return rows
        admittance, _ = self.response(if_hz)
        return rows @ (np.eye(count) + admittance @ self.if_voltages(if_hz, np.eye(count)))

    def noise_responses(self, if_hz):
        """Half currents into the load at if_hz, both paths, for a unit current in one time step alone.

        Returns {side: (path, node, step)} for a current into one of the side's nodes and
        {side: (path, branch, step)} for a current straight into the IF node of one branch.
        """
        mapping = self.path_map(if_hz)
        into_nodes, direct = {}, {}
        for side, network in self.sides.items():
            currents = network.impulses(2 * math.pi * if_hz, self.orders)
            into_nodes[side] = np.einsum("pc,cns->pns", mapping, currents.reshape(mapping.shape[1], *currents.shape[2:]))
            steps = len(network.switch)
            phases = np.exp(-2j * math.pi * np.outer(self.orders, network.middles)) / steps
            straight = np.zeros((len(network.nodes), len(IF_NODES), len(self.orders), steps), dtype=complex)
            for column, node in enumerate(network.nodes):
                straight[column, node] = phases
            direct[side] = np.einsum("pc,bcs->pbs", mapping, straight.reshape(len(network.nodes), -1, steps))
        return into_nodes, direct

    def noise(self, if_hz, stage, temperature_c):
        """Density of the half current into the load at if_hz from every noise source, A^2/Hz.

        Each source's own white process is split into its components at f + k f_LO for every
        order k that the time grid holds. These are uncorrelated, so their output powers add. A
        switch's channel noise is a current sqrt(4kT g(t)) w(t) across it with w white, so each
        component of w reaches the IF through every harmonic of sqrt(g), which the periodic
        solution carries exactly. stage:
        {name: (differential, common)}, densities of the half difference and half sum of the
        short-circuit currents at the two core nodes, each at the orders -K to K in turn. Returns
        the orders and {(kind, name): (path, order)}, kind being "r_deg", "switch" or "stage".
        """
        into_nodes, direct = self.noise_responses(if_hz)
        steps = into_nodes["p"].shape[-1]
        orders = np.arange(-(steps // 2), steps - steps // 2)

        def spectrum(values):
            """sum over the steps of values e^(j 2 pi k t) at each step's middle t, for every order k."""
            shifted = np.fft.fftshift(steps * np.fft.ifft(values, axis=-1), axes=-1)
            return shifted * np.exp(1j * math.pi * orders / steps)

        thermal = 4 * BOLTZMANN * (temperature_c + 273.15)
        result = {}
        for side, network in self.sides.items():
            responses = into_nodes[side]
            for index, branch in enumerate(network.branches):
                deg = responses[:, 2 + index]
                r_deg = branch.resistance - branch.r_on
                result["r_deg", branch.switch] = thermal / r_deg * np.abs(spectrum(deg - responses[:, 1])) ** 2
                channel = (direct[side][:, index] - deg) * np.sqrt(network.switch[:, index])
                result["switch", branch.switch] = thermal * np.abs(spectrum(channel)) ** 2

        # stage sources enter as drain currents at their own frequency
        sizes = {len(values) for pair in stage.values() for values in pair}
        if len(sizes) != 1 or sizes.pop() % 2 != 1:
            raise ModelError("the stage's noise densities are not given at one odd number of orders")
        highest = len(next(iter(stage.values()))[0]) // 2
        if highest >= steps // 2:
            raise ModelError(f"the stage's noise reaches order {highest}, beyond the time grid")
        near = np.arange(-highest, highest + 1)
        columns = near + steps // 2
        drain = np.array([self.blocks.source.drain_current(1.0, 2 * math.pi * (if_hz + k * LO_HZ)) for k in near])
        sides = {side: spectrum(into_nodes[side][:, 0])[:, columns] for side in ("p", "n")}
        differential = np.abs(drain * (sides["p"] - sides["n"])) ** 2
        common = np.abs(drain * (sides["p"] + sides["n"])) ** 2
        for name, (density_dm, density_cm) in stage.items():
            densities = np.zeros((2, len(orders)))
            densities[:, columns] = differential * np.asarray(density_dm) + common * np.asarray(density_cm)
            result["stage", name] = densities
        return orders, result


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
