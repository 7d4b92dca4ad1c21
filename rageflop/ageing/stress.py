"""Stress probability of every pMOS from a switch-level Markov chain over one clock cycle."""
import itertools
import math
from dataclasses import dataclass

import numpy as np

from ..spice.switch import SwitchError, SwitchLevel

# start-up cycles through every input vector before the chain is explored
WARMUP_ROUNDS = 3
MAX_STATES = 4096
# sums of stationary shares carry float error of a few ulp
ROUNDING = 1e-12


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Phase:
    share: float
    values: dict


def input_chain(pin, probability, activity):
    """Two-state chain of one data input: P(0 to 1) and P(1 to 0) that give its probability and activity."""
    for name, value in (("probability", probability), ("activity", activity)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StressError(f"input {pin}: {name} {value!r} is not a number")
    if not 0 < probability < 1:
        raise StressError(f"input {pin}: probability {probability} must lie strictly between 0 and 1; "
                          f"hold the input as a fixed level instead")
    limit = 2 * min(probability, 1 - probability)
    if not 0 <= activity <= limit:
        raise StressError(f"input {pin}: activity {activity} must lie within 0 to {limit:g} "
                          f"at probability {probability}")
    rise = activity / (2 * (1 - probability))
    fall = activity / (2 * probability)
    return {0: {0: 1 - rise, 1: rise}, 1: {0: fall, 1: 1 - fall}}


def check_profile(subcircuit, profile):
    ports = set(subcircuit.ports)
    named = ([profile.clock] if profile.clock else []) + list(profile.data) + list(profile.fixed)
    for pin in named:
        if pin not in ports:
            raise StressError(f"{subcircuit.name}: profile pin {pin} is not a port")
    if len(set(named)) != len(named):
        raise StressError(f"{subcircuit.name}: a pin is named twice in the profile")
    for pin, level in profile.fixed.items():
        if level not in (0, 1):
            raise StressError(f"{subcircuit.name}: fixed input {pin} must be 0 or 1, got {level!r}")
    if profile.clock and not 0 < profile.duty < 1:
        raise StressError(f"{subcircuit.name}: clock duty {profile.duty} must lie strictly between 0 and 1")
    driven = set(named) | {"VPWR", "VGND", "VPB", "VNB"}
    gates = {device.gate for device in subcircuit.devices}
    loose = sorted(gates & ports - driven)
    if loose:
        raise StressError(f"{subcircuit.name}: input {loose[0]} drives a gate but the profile does not set it")


class StressChain:
    """Markov chain over (data inputs, node values at the end of a cycle). A cycle starts at the falling
    clock edge, where the data inputs take their next values: the clock is low for 1 - duty of the
    period and high for the rest. A cell without a clock has one phase."""

    def __init__(self, subcircuit, profile):
        check_profile(subcircuit, profile)
        self.subcircuit = subcircuit
        self.profile = profile
        self.model = SwitchLevel(subcircuit)
        self.pins = sorted(profile.data)
        self.chains = {pin: input_chain(pin, *profile.data[pin]) for pin in self.pins}
        self.states = []
        self.index = {}
        self.transitions = []

    def label(self, inputs, phase=None):
        levels = {**self.profile.fixed, **inputs}
        if self.profile.clock and phase is not None:
            levels[self.profile.clock] = phase
        return " ".join(f"{pin}={levels[pin]}" for pin in sorted(levels))

    def cycle(self, values, inputs):
        """Node values in each phase of one cycle with the given data inputs."""
        phases = []
        settings = [(1 - self.profile.duty, 0), (self.profile.duty, 1)] if self.profile.clock else [(1.0, None)]
        for share, level in settings:
            drive = {**self.profile.fixed, **inputs}
            if level is not None:
                drive[self.profile.clock] = level
            try:
                values = self.model.settle(drive, values, self.label(inputs, level))
            except SwitchError as error:
                raise StressError(str(error)) from None
            phases.append(Phase(share, values))
        return phases

    def vectors(self):
        return [dict(zip(self.pins, bits)) for bits in itertools.product((0, 1), repeat=len(self.pins))]

    def key(self, inputs, values):
        return tuple(inputs[pin] for pin in self.pins), tuple(sorted(values.items()))

    def explore(self):
        values = {}
        for _ in range(WARMUP_ROUNDS):
            for inputs in self.vectors():
                values = self.cycle(values, inputs)[-1].values
        first = self.vectors()[0]
        values = self.cycle(values, first)[-1].values
        frontier = [(first, values)]
        self.index[self.key(first, values)] = 0
        self.states.append((first, values))
        while frontier:
            inputs, values = frontier.pop()
            source = self.index[self.key(inputs, values)]
            for following in self.vectors():
                probability = math.prod(self.chains[pin][inputs[pin]][following[pin]] for pin in self.pins)
                if probability == 0:
                    continue
                phases = self.cycle(values, following)
                end = phases[-1].values
                key = self.key(following, end)
                if key not in self.index:
                    if len(self.states) >= MAX_STATES:
                        raise StressError(f"{self.subcircuit.name}: more than {MAX_STATES} states")
                    self.index[key] = len(self.states)
                    self.states.append((following, end))
                    frontier.append((following, end))
                self.transitions.append((source, self.index[key], probability, following, phases))

    def stationary(self):
        count = len(self.states)
        matrix = np.zeros((count, count))
        for source, target, probability, _, _ in self.transitions:
            matrix[source, target] += probability
        system = matrix.T - np.eye(count)
        if count > 1 and np.linalg.matrix_rank(system) < count - 1:
            raise StressError(f"{self.subcircuit.name}: the chain has more than one closed class of states, "
                              f"so its stationary distribution depends on the start")
        equations = np.vstack([system, np.ones(count)])
        target = np.zeros(count + 1)
        target[-1] = 1.0
        distribution = np.linalg.lstsq(equations, target, rcond=None)[0]
        if np.any(distribution < -1e-9):
            raise StressError(f"{self.subcircuit.name}: the stationary distribution has a negative share")
        unreached = [self.label(self.states[index][0]) for index in np.flatnonzero(distribution < 1e-12)]
        if unreached and count > 1:
            raise StressError(f"{self.subcircuit.name}: the chain never returns to the state with inputs "
                              f"{unreached[0]}")
        return np.clip(distribution, 0.0, None)


def stressed(device, values):
    """Gate at 0 with the higher channel terminal at 1; an unknown gate is an error."""
    gate = values.get(device.gate)
    if gate is None:
        return None
    return gate == 0 and (values.get(device.source) == 1 or values.get(device.drain) == 1)


def stress_probabilities(subcircuit, profile):
    """SP of every pMOS, by device key."""
    chain = StressChain(subcircuit, profile)
    chain.explore()
    distribution = chain.stationary()
    keys = subcircuit.device_keys()
    result = {keys[device.instance]: 0.0 for device in subcircuit.pmos}
    for source, _, probability, inputs, phases in chain.transitions:
        weight = distribution[source] * probability
        for phase in phases:
            for device in subcircuit.pmos:
                state = stressed(device, phase.values)
                if state is None:
                    raise StressError(f"{subcircuit.name}: gate {device.gate} of {keys[device.instance]} floats "
                                      f"with inputs {chain.label(inputs)}")
                if state:
                    result[keys[device.instance]] += weight * phase.share
    return {key: bounded(key, value) for key, value in result.items()}


def bounded(key, probability):
    """A stress probability whose sum of shares overshoots 0..1 by rounding alone, put back in range."""
    if not -ROUNDING <= probability <= 1.0 + ROUNDING:
        raise StressError(f"stress probability {probability!r} of {key} is outside 0..1")
    return min(max(probability, 0.0), 1.0)
