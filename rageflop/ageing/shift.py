"""NBTI threshold shift of one pMOS from its signal probability and the mission profile."""
import math
import numbers
from dataclasses import dataclass

BOLTZMANN_EV = 8.617333262e-5
ACTIVATION_EV = 0.145
BETA_PER_V = 0.75
KELVIN_OFFSET = 273.15
NOMINAL_V = 1.8
ANCHOR_SHIFT_V = 0.050
TIME_EXPONENTS = {"1/4": 0.25, "1/6": 1 / 6}

# Impact of NBTI on performance of domino logic circuits in nano-scale CMOS, Section 5, Table 3
TABLE_SP = (0.25, 0.5, 0.75)
TABLE_SHIFT_MV = (28.6, 38.0, 50.0)
TABLE_FACTOR = tuple(shift / TABLE_SHIFT_MV[-1] for shift in TABLE_SHIFT_MV)


class ShiftError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ShiftError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if math.isnan(value):
        raise ShiftError(f"{name} is NaN")
    return value


def _finite(value, name):
    value = _number(value, name)
    if math.isinf(value):
        raise ShiftError(f"{name} must be finite, got {value!r}")
    return value


@dataclass(frozen=True)
class Mission:
    time_s: float
    temp_c: float
    gate_v: float

    def __post_init__(self):
        time_s = _finite(self.time_s, "stress time")
        if time_s < 0:
            raise ShiftError(f"stress time {time_s!r} s is negative")
        temp_c = _finite(self.temp_c, "temperature")
        if temp_c + KELVIN_OFFSET <= 0:
            raise ShiftError(f"temperature {temp_c!r} C is at or below absolute zero")
        gate_v = _finite(self.gate_v, "gate voltage")
        object.__setattr__(self, "time_s", time_s)
        object.__setattr__(self, "temp_c", temp_c)
        object.__setattr__(self, "gate_v", gate_v)

    @property
    def temp_k(self):
        return self.temp_c + KELVIN_OFFSET


MISSION = Mission(time_s=3.1536e8, temp_c=125.0, gate_v=NOMINAL_V)
ANCHOR = Mission(time_s=3.612e8, temp_c=110.0, gate_v=NOMINAL_V)


def time_exponent(n):
    if isinstance(n, str):
        key = n.replace(" ", "")
        if key in TIME_EXPONENTS:
            return TIME_EXPONENTS[key]
        raise ShiftError(f"time exponent n={n!r} is not supported, use 1/4 or 1/6")
    value = _number(n, "time exponent n")
    for exponent in TIME_EXPONENTS.values():
        if math.isclose(value, exponent, rel_tol=1e-12):
            return exponent
    raise ShiftError(f"time exponent n={value!r} is not supported, use 1/4 or 1/6")


def _signal_probability(sp, name="signal probability"):
    sp = _number(sp, name)
    if not 0.0 <= sp <= 1.0:
        raise ShiftError(f"{name} {sp!r} is outside 0..1")
    return sp


def f_ac(sp):
    sp = _signal_probability(sp)
    if sp == 0.0:
        return 0.0

    # segment and its log-log slope
    upper = 1 if sp < TABLE_SP[1] else 2
    lower = upper - 1
    slope = math.log(TABLE_FACTOR[upper] / TABLE_FACTOR[lower]) / math.log(TABLE_SP[upper] / TABLE_SP[lower])

    # Scale from the nearer end of the segment so every table point comes back exactly.
    near = lower if abs(sp - TABLE_SP[lower]) <= abs(sp - TABLE_SP[upper]) else upper
    return TABLE_FACTOR[near] * (sp / TABLE_SP[near]) ** slope


def _temperature_factor(temp_k):
    return math.exp(-(ACTIVATION_EV / BOLTZMANN_EV) * (1.0 / temp_k - 1.0 / ANCHOR.temp_k))


def k_dc(n, v_ref=NOMINAL_V):
    n = time_exponent(n)
    _finite(v_ref, "reference voltage")

    # The anchor is taken at V_G = v_ref, so K_DC does not move with v_ref.
    return ANCHOR_SHIFT_V / (f_ac(TABLE_SP[-1]) * ANCHOR.time_s ** n)


def threshold_shift(sp, mission=MISSION, n=0.25, v_ref=NOMINAL_V):
    factor = f_ac(sp)
    if not isinstance(mission, Mission):
        raise ShiftError(f"mission must be a Mission, got {mission!r}")
    n = time_exponent(n)
    v_ref = _finite(v_ref, "reference voltage")

    try:
        voltage_factor = math.exp(BETA_PER_V * (mission.gate_v - v_ref))
    except OverflowError:
        raise ShiftError(
            f"shift overflows for gate voltage {mission.gate_v!r} V against reference {v_ref!r} V"
        ) from None
    time_factor = mission.time_s ** n
    return k_dc(n, v_ref) * factor * time_factor * voltage_factor * _temperature_factor(mission.temp_k)


def shift_set(sp_by_device, mission=MISSION, n=0.25, v_ref=NOMINAL_V):
    if not isinstance(sp_by_device, dict):
        kind = type(sp_by_device).__name__
        raise ShiftError(f"signal probabilities must be a dict of device to SP, got {kind}")

    shifts = {}
    for device, sp in sp_by_device.items():
        try:
            shifts[device] = threshold_shift(sp, mission, n, v_ref)
        except ShiftError as error:
            raise ShiftError(f"device {device!r}: {error}") from None
    return shifts
