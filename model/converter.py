"""Behavioural replay of the whirladc search and of a conventional radix-3 SAR."""

import json
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# quarter patterns of a ternary group, quarter 0 first, as the sequencer drives them
QUARTERS_UP = (1, 1, 1, 1)
QUARTERS_MID = (1, 1, 0, 0)
QUARTERS_DOWN = (0, 0, 0, 0)
QUARTERS_STEP_A = (1, 1, 1, 0)
QUARTERS_STEP_B = (1, 0, 0, 0)

# Count the cycles from the end of sampling to each decision. A comparator decides at the
# clock's rise, half a cycle into its cycle, the ternary steps in cycles 1 to 4 and the binary
# trials in cycles 5 to 9.
TERNARY_DECISION_CYCLES = (0.5, 1.5, 2.5, 3.5)
BINARY_DECISION_CYCLES = (4.5, 5.5, 6.5, 7.5, 8.5)


@dataclass
class Plan:
    """Search of one converter: ternary widths w, binary trials, shift and code offset, in LSB."""

    name: str
    ternary_widths: tuple
    binary_weights: tuple
    held_shift: int
    code_offset: int
    levels: int

    def elements(self):
        """Capacitors of a half as (name, weight n in LSB, sampled, held state h)."""
        found = []
        for k, width in enumerate(self.ternary_widths):
            for quarter in range(4):
                found.append((f"t{k + 1}_{quarter}", width / 2, True, 0))
        if self.binary_weights:
            found += [("b8", 8, True, 0), ("b16", 16, False, 1), ("b4", 4, False, -1),
                      ("b2", 2, False, -1), ("b1", 1, False, -1), ("b1d", 1, False, -1)]
        else:
            found.append(("dummy", 1, False, -1))
        return found


WHIRLADC = Plan("whirladc", (216, 72, 24, 8), (16, 8, 4, 2, 1), 4, 320, 648)

# Six ternary steps of two comparators each, no over-range and 729 levels. Its DAC halves hold
# the same total capacitance as whirladc's, with ideal ratios.
PEER = Plan("radix-3 peer", (243, 81, 27, 9, 3, 1), (), 0, 364, 729)


@dataclass
class Comparator:
    """Input-referred offset, common-mode slope and noise, with the decision-time law."""

    offset_v: float = 0.0
    cm_slope: float = 0.0
    noise_v: float = 0.0
    metastable_v: float = 0.0
    # offset a cycle after a 0 and after a 1 decision; empty where the latch has no memory
    after_decision_v: tuple = ()

    def shifted(self, extra_v):
        after = tuple(value + extra_v for value in self.after_decision_v)
        return Comparator(self.offset_v + extra_v, self.cm_slope, self.noise_v, self.metastable_v, after)

    def threshold(self, previous):
        """Offset at this decision: v_os, or v_os after the previous decision where that is known."""
        if previous is None or not len(self.after_decision_v):
            return self.offset_v
        after_0, after_1 = self.after_decision_v
        return np.where(previous, after_1, after_0)


def metastable_input(time_ref_ns, input_ref_v, tau_ns, window_ns):
    """Smallest input that resolves within the window: t = t_ref + tau ln(v_ref / v)."""
    if tau_ns <= 0:
        return 0.0
    return input_ref_v * np.exp(-(window_ns - time_ref_ns) / tau_ns)


@dataclass
class Parameters:
    """Everything the replay needs at one corner, with where each figure came from."""

    vref: float = 1.0
    vx: float = 0.5
    vcm: float = 0.5
    temperature_c: float = 27.0
    capacitors: dict = field(default_factory=dict)
    top_load_f: float = 0.0
    upper: Comparator = field(default_factory=Comparator)
    lower: Comparator = field(default_factory=Comparator)
    binary: Comparator = field(default_factory=Comparator)
    settle_fraction: float = 0.0
    memory_fraction: float = 0.0
    memory_start_fraction: float = 0.0
    distortion: tuple = (0.0, 0.0)
    # sampling network's step on each top plate as it opens and its drift a cycle, {dac: {half: V}}
    sampling_offset: dict = field(default_factory=dict)
    sampling_drift: dict = field(default_factory=dict)
    thermal_noise: bool = True
    sources: dict = field(default_factory=dict)


def sampled_level(v, vcm, distortion):
    """Bottom-plate level held at the end of sampling: v' = vcm + u + k2 u^2 + k3 u^3."""
    k2, k3 = distortion
    u = v - vcm
    return vcm + u + k2 * u ** 2 + k3 * u ** 3


def bottom_level(s, vref, positive):
    """Driven bottom plate: state s = +1 puts the P plate at VREF and the N plate at VSS."""
    return vref * (1 + s) / 2 if positive else vref * (1 - s) / 2


def top_voltage(capacitance, bottom_now, bottom_sampled, top_load, vx, kt_error, sampling_error=0.0):
    """Charge balance of one half: V = VX + e_kT + e_s + sum C (b - a) / (sum C + Cp)."""
    total = capacitance.sum() + top_load
    return vx + kt_error + sampling_error + (bottom_now - bottom_sampled) @ capacitance / total


def sampling_error(offset, drift, cycles):
    """Sampling network's error on a top plate, cycles after sampling ends: e_s = e_0 + r n."""
    return offset + drift * cycles


def settled(target, previous, fraction):
    """Bottom plate after the settling window: b = b_target + r (b_previous - b_target)."""
    return target + fraction * (previous - target)


def decide(comparator, v, cm, vx, rng, last, previous=None):
    """Comparator decision on v = V(top N) - V(top P); an unresolved input keeps the SR latch.
    previous is the latch's decision a cycle before, or None where it decided long ago."""
    threshold = comparator.threshold(previous) + comparator.cm_slope * (cm - vx)
    noise = comparator.noise_v * rng.standard_normal(v.shape) if comparator.noise_v else 0.0
    overdrive = v + noise - threshold
    decision = overdrive > 0
    if comparator.metastable_v > 0:
        unresolved = np.abs(overdrive) < comparator.metastable_v
        decision = np.where(unresolved, last, decision)
    return decision


def decision_cycles(table, step):
    """Clock cycles from the end of sampling to a step's decision; a longer search (the peer's)
    goes on one cycle a step."""
    return table[step] if step < len(table) else table[-1] + step - len(table) + 1


def ternary_digit(d1, d2):
    """D = d1 + d2 - 1, with the pair (1, 0) read as 0."""
    return np.where(d1 & d2, 1, np.where(~d1 & ~d2, -1, 0))


def group_pattern(digit):
    """Quarters up after a step's digit D: four, two or none."""
    return np.where(digit[:, None] == 1, np.array(QUARTERS_UP),
                    np.where(digit[:, None] == 0, np.array(QUARTERS_MID), np.array(QUARTERS_DOWN)))


def output_code(centre, q, plan):
    """Code c + q + offset, clamped to the converter's levels."""
    return np.clip(centre + q + plan.code_offset, 0, plan.levels - 1)


class Converter:
    """One die: its capacitors, comparators and settling, replaying the search on sampled inputs."""

    def __init__(self, plan, parameters):
        self.plan = plan
        self.p = parameters
        self.elements = plan.elements()
        self.names = [name for name, _, _, _ in self.elements]
        self.sampled = np.array([sampled for _, _, sampled, _ in self.elements])
        self.held = np.array([held for _, _, _, held in self.elements], dtype=float)
        self.index = {name: i for i, name in enumerate(self.names)}
        for dac in ("a", "b"):
            for half in ("p", "n"):
                if len(parameters.capacitors[dac][half]) != len(self.elements):
                    raise ValueError(f"DAC {dac}{half} has {len(parameters.capacitors[dac][half])} "
                                     f"capacitors, the plan {len(self.elements)}")

    # charge sampled on each half: inputs on sampled plates, held plates at their start state
    def sampled_bottoms(self, v_in, positive):
        vcm = self.p.vcm
        level = sampled_level(vcm + v_in / 2 if positive else vcm - v_in / 2, vcm, self.p.distortion)
        held = bottom_level(self.held, self.p.vref, positive)
        return np.where(self.sampled[None, :], level[:, None], held[None, :])

    def sampling_error(self, dac, half, cycles):
        """e_s of one top plate at a decision; zero where no sampling figure is given."""
        offset = self.p.sampling_offset.get(dac, {}).get(half, 0.0)
        drift = self.p.sampling_drift.get(dac, {}).get(half, 0.0)
        return sampling_error(offset, drift, cycles)

    def comparator_input(self, dac, states, bottoms, previous, cycles):
        """Differential and common-mode top voltage of one DAC after its controls settle, at a
        decision the given clock cycles after sampling ends."""
        tops = {}
        for half, positive in (("p", True), ("n", False)):
            target = bottom_level(states, self.p.vref, positive)
            now = settled(target, previous[half], self.p.settle_fraction)
            tops[half] = top_voltage(self.p.capacitors[dac][half], now, bottoms[dac][half],
                                     self.p.top_load_f, self.p.vx, self.kt_error[dac][half],
                                     self.sampling_error(dac, half, cycles))
            previous[half] = target
        return tops["n"] - tops["p"], (tops["n"] + tops["p"]) / 2

    def convert(self, v_in, rng):
        """Codes for differential inputs v_in (V), one conversion each."""
        v_in = np.asarray(v_in, dtype=float)
        samples = v_in.size
        plan = self.plan
        count = len(self.elements)

        # sample both DACs, each with its own kT/C error on the top plates
        kelvin = self.p.temperature_c + 273.15
        bottoms, previous, self.kt_error = {}, {}, {}
        for dac in ("a", "b"):
            bottoms[dac] = {"p": self.sampled_bottoms(v_in, True), "n": self.sampled_bottoms(v_in, False)}
            previous[dac] = {"p": bottoms[dac]["p"].copy(), "n": bottoms[dac]["n"].copy()}
            self.kt_error[dac] = {}
            for half in ("p", "n"):
                total = self.p.capacitors[dac][half].sum() + self.p.top_load_f
                sigma = np.sqrt(BOLTZMANN * kelvin / total) if self.p.thermal_noise else 0.0
                self.kt_error[dac][half] = sigma * rng.standard_normal(samples)

        # start states: later groups at two quarters, B8 low after sampling, held plates as held
        states = np.tile(np.where(self.sampled, -1.0, self.held), (samples, 1))
        for k in range(len(plan.ternary_widths)):
            states[:, [self.index[f"t{k + 1}_{quarter}"] for quarter in range(4)]] = \
                2 * np.array(QUARTERS_MID) - 1
        states_a, states_b = states.copy(), states.copy()

        # ternary steps: TCMP1 on DAC A at c + w/2, TCMP2 on DAC B at c - w/2
        centre = np.zeros(samples, dtype=int)
        last_upper = np.zeros(samples, dtype=bool)
        last_lower = np.zeros(samples, dtype=bool)
        v_a = np.zeros(samples)
        for k, width in enumerate(plan.ternary_widths):
            group = [self.index[f"t{k + 1}_{quarter}"] for quarter in range(4)]
            states_a[:, group] = 2 * np.array(QUARTERS_STEP_A) - 1
            states_b[:, group] = 2 * np.array(QUARTERS_STEP_B) - 1
            cycles = decision_cycles(TERNARY_DECISION_CYCLES, k)
            v_a, cm_a = self.comparator_input("a", states_a, bottoms, previous["a"], cycles)
            v_b, cm_b = self.comparator_input("b", states_b, bottoms, previous["b"], cycles)
            d1 = decide(self.p.upper, v_a, cm_a, self.p.vx, rng, last_upper)
            d2 = decide(self.p.lower, v_b, cm_b, self.p.vx, rng, last_lower)
            last_upper, last_lower = d1, d2
            digit = ternary_digit(d1, d2)
            centre = centre + digit * width
            pattern = 2 * group_pattern(digit) - 1
            states_a[:, group] = pattern
            states_b[:, group] = pattern

        if not plan.binary_weights:
            return output_code(centre, 0, plan)

        # binary steps on DAC A: q = floor(y) by a plain SAR on y + 16
        trials = ["b16", "b8", "b4", "b2", "b1"]
        accumulated = np.zeros(samples, dtype=int)
        last_binary = np.zeros(samples, dtype=bool)
        v_previous, fraction = v_a, self.p.memory_start_fraction
        for j, (name, weight) in enumerate(zip(trials, plan.binary_weights)):
            states_a[:, self.index[name]] = 1.0
            v_now, cm_now = self.comparator_input("a", states_a, bottoms, previous["a"],
                                                  decision_cycles(BINARY_DECISION_CYCLES, j))
            v_seen = v_now + fraction * (v_previous - v_now)
            # The latch decided last in the previous conversion before the first trial.
            before = last_binary if j else None
            decision = decide(self.p.binary, v_seen, cm_now, self.p.vx, rng, last_binary, before)
            last_binary = decision
            states_a[:, self.index[name]] = np.where(decision, 1.0, -1.0)
            accumulated = accumulated + decision * weight
            v_previous, fraction = v_now, self.p.memory_fraction
        q = accumulated - 16
        return output_code(centre, q, plan)


def peer_parameters(parameters):
    """The peer's capacitors: each of whirladc's halves split in ideal radix-3 ratios, without
    mismatch, so that the peer loses SNDR only to its comparators. Both comparators keep the
    ternary offsets and take the binary comparator's noise and decision time."""
    peer = Parameters(**{key: value for key, value in parameters.__dict__.items()})
    binary = parameters.binary
    peer.upper = replace(parameters.upper, noise_v=binary.noise_v, metastable_v=binary.metastable_v)
    peer.lower = replace(parameters.lower, noise_v=binary.noise_v, metastable_v=binary.metastable_v)
    weights = np.array([n for _, n, _, _ in PEER.elements()], dtype=float)
    peer.capacitors = {}
    for dac in ("a", "b"):
        peer.capacitors[dac] = {}
        for half in ("p", "n"):
            total = parameters.capacitors[dac][half].sum()
            peer.capacitors[dac][half] = total * weights / weights.sum()
    return peer


def offset_test(p, offset_v):
    """Ternary offsets at +offset and -offset from the binary comparator's, in both orders."""
    base = p.binary.offset_v
    return {
        "upper_high": replace(p, upper=replace(p.upper, offset_v=base + offset_v),
                              lower=replace(p.lower, offset_v=base - offset_v)),
        "upper_low": replace(p, upper=replace(p.upper, offset_v=base - offset_v),
                             lower=replace(p.lower, offset_v=base + offset_v)),
    }


def worst_order(sndr_by_order):
    """The order whose SNDR is lowest; a tie goes to the first."""
    if not sndr_by_order:
        raise ValueError("no orders to compare")
    names = list(sndr_by_order)
    values = [sndr_by_order[name] for name in names]
    if any(value != value for value in values):
        raise ValueError("an SNDR is not a number")
    return names[values.index(min(values))]


def save_parameters(p, path):
    """Write the parameters as JSON, so that plots can replay the same die."""
    data = asdict(p)
    data["capacitors"] = {dac: {half: list(map(float, values)) for half, values in halves.items()}
                          for dac, halves in p.capacitors.items()}
    Path(path).write_text(json.dumps(data, indent=1))


def load_parameters(path):
    data = json.loads(Path(path).read_text())
    for name in ("upper", "lower", "binary"):
        data[name] = Comparator(**data[name])
        data[name].after_decision_v = tuple(data[name].after_decision_v)
    data["capacitors"] = {dac: {half: np.array(values) for half, values in halves.items()}
                          for dac, halves in data["capacitors"].items()}
    data["distortion"] = tuple(data["distortion"])
    return Parameters(**data)
