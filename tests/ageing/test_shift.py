import math

import pytest

from rageflop.ageing.shift import (
    ANCHOR,
    MISSION,
    Mission,
    ShiftError,
    f_ac,
    k_dc,
    shift_set,
    threshold_shift,
)

# exp(-(0.145 / 8.617333262e-5) * (1/398.15 - 1/383.15)) = exp(1682.66 * 9.8328e-5) = exp(0.16545) = 1.17993
MISSION_TEMP_FACTOR = math.exp(-(0.145 / 8.617333262e-5) * (1 / 398.15 - 1 / 383.15))

# 3.1536e8 / 3.612e8 = 0.873090
MISSION_TIME_RATIO = 3.1536e8 / 3.612e8


def log_log(sp, low, high):
    (sp_low, mv_low), (sp_high, mv_high) = low, high
    slope = (math.log(mv_high) - math.log(mv_low)) / (math.log(sp_high) - math.log(sp_low))
    return math.exp(math.log(mv_low) + slope * (math.log(sp) - math.log(sp_low))) / 50.0


# hand calculations at the anchor and the mission

@pytest.mark.parametrize("n", [0.25, 1 / 6, "1/4", "1/6"])
def test_anchor_gives_50_mv(n):
    assert threshold_shift(0.75, ANCHOR, n) == pytest.approx(0.050, rel=1e-12)


def test_k_dc_by_hand():
    # 0.050 / 3.612e8^(1/4) = 0.050 / 137.860 = 3.6269e-4
    assert k_dc(0.25) == pytest.approx(0.050 / 3.612e8 ** 0.25, rel=1e-12)
    assert k_dc("1/6") == pytest.approx(0.050 / 3.612e8 ** (1 / 6), rel=1e-12)
    assert k_dc(0.25, v_ref=0.9) == k_dc(0.25)


def test_mission_quarter_power():
    # 50 mV * 0.873090^(1/4) * 1.17993 = 50 * 0.966640 * 1.17993 = 57.03 mV
    expected = 0.050 * MISSION_TIME_RATIO ** 0.25 * MISSION_TEMP_FACTOR
    assert round(expected * 1e3, 1) == 57.0
    assert threshold_shift(0.75) == pytest.approx(expected, rel=1e-12)
    assert round(threshold_shift(0.75) * 1e3, 1) == 57.0


def test_mission_sixth_power():
    # 50 mV * 0.873090^(1/6) * 1.17993 = 50 * 0.977634 * 1.17993 = 57.68 mV
    expected = 0.050 * MISSION_TIME_RATIO ** (1 / 6) * MISSION_TEMP_FACTOR
    assert round(expected * 1e3, 1) == 57.7
    assert threshold_shift(0.75, n="1/6") == pytest.approx(expected, rel=1e-12)


def test_mission_always_on():
    # f_AC(1) = (1 / 0.75)^(ln(50/38) / ln(1.5)) = 1.3333^0.67684 = 1.21497, so 57.028 * 1.21497 = 69.29 mV
    factor = (1 / 0.75) ** (math.log(50 / 38) / math.log(1.5))
    expected = 0.050 * factor * MISSION_TIME_RATIO ** 0.25 * MISSION_TEMP_FACTOR
    assert round(expected * 1e3, 1) == 69.3
    assert threshold_shift(1.0) == pytest.approx(expected, rel=1e-12)


def test_reference_voltage_scales_mission():
    ratio = threshold_shift(0.75, v_ref=0.9) / threshold_shift(0.75)
    assert ratio == pytest.approx(math.exp(0.75 * 0.9), rel=1e-12)


@pytest.mark.parametrize("mission", [MISSION, Mission(1.0e6, 25.0, 1.95), Mission(5.0e8, 150.0, 1.6)])
@pytest.mark.parametrize("sp", [0.1, 0.5, 1.0])
def test_ratio_between_exponents(mission, sp):
    ratio = threshold_shift(sp, mission, 0.25) / threshold_shift(sp, mission, 1 / 6)
    assert ratio == pytest.approx((mission.time_s / 3.612e8) ** (1 / 12), rel=1e-9)


# f_AC table and log-log interpolation

def test_table_points_exact():
    assert f_ac(0.25) == 28.6 / 50.0
    assert f_ac(0.5) == 38.0 / 50.0
    assert f_ac(0.75) == 1.0


@pytest.mark.parametrize(
    "sp, low, high",
    [
        (0.4, (0.25, 28.6), (0.5, 38.0)),
        (0.6, (0.5, 38.0), (0.75, 50.0)),
        (0.1, (0.25, 28.6), (0.5, 38.0)),
        (0.9, (0.5, 38.0), (0.75, 50.0)),
    ],
)
def test_off_grid_and_extrapolated(sp, low, high):
    assert f_ac(sp) == pytest.approx(log_log(sp, low, high), rel=1e-12)


def test_local_exponents():
    assert math.log(f_ac(0.5) / f_ac(0.25)) / math.log(2) == pytest.approx(0.41, abs=0.005)
    assert math.log(f_ac(1.0) / f_ac(0.75)) / math.log(4 / 3) == pytest.approx(0.68, abs=0.005)


def test_zero_probability_gives_zero():
    assert f_ac(0) == 0.0
    assert threshold_shift(0.0) == 0.0


def test_increases_with_probability():
    shifts = [threshold_shift(step / 100) for step in range(101)]
    assert all(low < high for low, high in zip(shifts, shifts[1:]))


# limits

@pytest.mark.parametrize("sp", [1.0000001, -1e-9, math.inf])
def test_probability_past_limit(sp):
    with pytest.raises(ShiftError, match="outside 0..1"):
        threshold_shift(sp)


def test_probability_at_limit():
    assert threshold_shift(1.0) > threshold_shift(0.999) > 0.0
    assert threshold_shift(0.0) == 0.0


def test_time_limit():
    with pytest.raises(ShiftError, match=r"stress time -1\.0 s is negative"):
        Mission(-1.0, 125.0, 1.8)
    assert threshold_shift(0.75, Mission(0.0, 125.0, 1.8)) == 0.0


def test_temperature_limit():
    with pytest.raises(ShiftError, match="absolute zero"):
        Mission(3.1536e8, -273.15, 1.8)
    with pytest.raises(ShiftError, match="absolute zero"):
        Mission(3.1536e8, -273.16, 1.8)
    shift = threshold_shift(0.75, Mission(3.1536e8, -273.14, 1.8))
    assert math.isfinite(shift) and shift >= 0.0


def test_gate_voltage_overflow():
    with pytest.raises(ShiftError, match="overflows"):
        threshold_shift(0.75, Mission(3.1536e8, 125.0, 1.0e4))


# bad input

@pytest.mark.parametrize("n", [1 / 5, "1/5", 0.1667, "quarter"])
def test_unknown_exponent(n):
    with pytest.raises(ShiftError, match="time exponent n=.*use 1/4 or 1/6"):
        threshold_shift(0.75, n=n)


@pytest.mark.parametrize("n", [math.nan, None, True])
def test_garbled_exponent(n):
    with pytest.raises(ShiftError, match="time exponent n"):
        k_dc(n)


@pytest.mark.parametrize(
    "sp, message",
    [("0.5", "must be a number, got '0.5'"), (None, "must be a number"), (math.nan, "is NaN")],
)
def test_garbled_probability(sp, message):
    with pytest.raises(ShiftError, match=message):
        threshold_shift(sp)


@pytest.mark.parametrize(
    "fields, message",
    [
        ((math.nan, 125.0, 1.8), "stress time is NaN"),
        ((3.1536e8, math.nan, 1.8), "temperature is NaN"),
        ((3.1536e8, 125.0, "1.8"), "gate voltage must be a number"),
        ((math.inf, 125.0, 1.8), "stress time must be finite"),
    ],
)
def test_garbled_mission(fields, message):
    with pytest.raises(ShiftError, match=message):
        Mission(*fields)


def test_mission_of_wrong_type():
    with pytest.raises(ShiftError, match="mission must be a Mission"):
        threshold_shift(0.75, mission=(3.1536e8, 125.0, 1.8))
    with pytest.raises(ShiftError, match="reference voltage is NaN"):
        threshold_shift(0.75, v_ref=math.nan)


# device sets

def test_shift_set_at_anchor():
    # table values come back at the anchor: 28.6 mV at SP 0.25 and 50 mV at SP 0.75
    shifts = shift_set({"MP1": 0.25, "MP2": 0.75}, ANCHOR)
    assert shifts["MP1"] == pytest.approx(0.0286, rel=1e-12)
    assert shifts["MP2"] == pytest.approx(0.050, rel=1e-12)
    swapped = shift_set({"MP1": 0.75, "MP2": 0.25}, ANCHOR)
    assert swapped["MP1"] == pytest.approx(0.050, rel=1e-12)
    assert swapped["MP2"] == pytest.approx(0.0286, rel=1e-12)


def test_shift_set_bad_input():
    with pytest.raises(ShiftError, match=r"device 'MP2': signal probability 1\.5 is outside 0..1"):
        shift_set({"MP1": 0.5, "MP2": 1.5})
    with pytest.raises(ShiftError, match="must be a dict"):
        shift_set([("MP1", 0.5)])
