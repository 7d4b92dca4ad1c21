import dataclasses

import pytest

from rageflop import cells
from rageflop.measure import logic


@pytest.mark.parametrize("expression, levels, value", [
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 0, "SCD": 0}, 1),
    ("(D&!SCE) | (SCD&SCE)", {"D": 1, "SCE": 1, "SCD": 0}, 0),
    ("(D&DE) | (IQ&!DE)", {"D": 1, "DE": 0, "IQ": 0}, 0),
    ("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 0, "IQ": 1}, 1),
    ("!!A", {"A": 1}, 1),
    # unknown stored state: known where the other input decides
    ("(D&DE) | (IQ&!DE)", {"D": 1, "DE": 1, "IQ": None}, 1),
    ("(D&DE) | (IQ&!DE)", {"D": 1, "DE": 0, "IQ": None}, None),
    ("A&B", {"A": 0, "B": None}, 0),
    ("A|B", {"A": None, "B": 1}, 1),
    ("!A", {"A": None}, None),
])
def test_evaluate(expression, levels, value):
    assert logic.evaluate(expression, levels) == value


@pytest.mark.parametrize("expression, message", [
    ("D & (SCE", "expected \\)"), ("D SCE", "after the end"), ("D + SCE", "does not read"), ("", "empty"),
    ("D&", "expected more"), ("&D", "'&'"), ("NOKIT", "NOKIT, which has no level"),
])
def test_garbled_expression_fails(expression, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.evaluate(expression, {"D": 1, "SCE": 0})


def test_clear_of_a_flop_wins_over_its_data():
    cell = cells.cell("dfrtp_4")
    assert logic.flop_capture(cell, {"D": 1, "RESET_B": 0}, 1) == 0
    assert logic.flop_capture(cell, {"D": 1, "RESET_B": 1}, 0) == 1
    assert logic.flop_capture(cell, {"D": 1, "RESET_B": None}, 0) is None


def test_load_levels_change_the_fewest_pins():
    edfxtp = cells.cell("edfxtp_1")
    # DE at 0 keeps an unknown state, so DE and D both change for Q = 1
    assert logic.load_levels(edfxtp, {"D": 0, "DE": 0}, 1) == {"D": 1, "DE": 1}
    assert logic.load_levels(edfxtp, {"D": 1, "DE": 1}, 1) == {"D": 1, "DE": 1}
    # with SCE at 1, either SCE or SCD would do; the earlier input of the catalogue changes
    sdfxtp = cells.cell("sdfxtp_1")
    assert logic.load_levels(sdfxtp, {"D": 1, "SCD": 0, "SCE": 1}, 1) == {"D": 1, "SCD": 1, "SCE": 1}
    # the clock gate's latch stores GATE
    assert logic.load_levels(cells.cell("dlclkp_2"), {"GATE": 1}, 0) == {"GATE": 0}


# (cell, group, edge): [(stored, final, load levels or None)]
PLANS = {
    ("dfxtp_1", "setup_D", "rise"): [(0, 1, {"D": 0})],
    ("dfxtp_1", "hold_D", "rise"): [(1, 0, {"D": 1})],
    ("dfrtp_4", "recovery_RESET_B", "rise"): [(0, 1, {"D": 1, "RESET_B": 0})],
    ("dfrtp_4", "removal_RESET_B", "rise"): [(0, 0, {"D": 1, "RESET_B": 0})],
    # SCE with D and SCD unequal both ways: each side state stores the other value
    ("sdfxtp_1", "hold_SCE", "rise"): [(1, 0, {"D": 1, "SCD": 1, "SCE": 0}), (0, 1, {"D": 0, "SCD": 0, "SCE": 0})],
    ("sdfxtp_1", "setup_SCE", "fall"): [(1, 0, {"D": 0, "SCD": 1, "SCE": 1}), (0, 1, {"D": 1, "SCD": 0, "SCE": 1})],
    ("edfxtp_1", "setup_DE", "fall"): [(0, 0, {"D": 0, "DE": 1}), (1, 1, {"D": 1, "DE": 1})],
    ("edfxtp_1", "hold_DE", "rise"): [(0, 0, {"D": 0, "DE": 1}), (1, 1, {"D": 1, "DE": 1})],
    ("dlxtn_2", "setup_D", "fall"): [(1, 0, None)],
    ("dlxtn_2", "hold_D", "rise"): [(0, 0, None)],
    ("dlclkp_2", "setup_GATE", "fall"): [(0, 0, None)],
    ("dlclkp_2", "hold_GATE", "fall"): [(0, 1, None)],
}


@pytest.mark.parametrize("name, group, edge", list(PLANS))
def test_clocked_plans(name, group, edge):
    cell = cells.cell(name)
    plans = logic.clocked_plans(cell, cell.constraint_arc(group), edge)
    assert [(plan.stored, plan.final, plan.load) for plan in plans] == PLANS[(name, group, edge)]


@pytest.mark.parametrize("name, group, edge, expected", [
    ("dfxtp_1", "width_CLK", "rise", [(0, {"D": 1}, {"D": 0}), (1, {"D": 0}, {"D": 1})]),
    ("dfrtp_4", "width_RESET_B", "fall", [(1, {"CLK": 0, "D": 1}, {"D": 1, "RESET_B": 1})]),
    ("dlxtn_2", "width_GATE_N", "fall", [(0, {"D": 1}, {"D": 0}), (1, {"D": 0}, {"D": 1})]),
    ("dlclkp_2", "width_CLK", "fall", [(0, {"GATE": 1}, {"GATE": 0}), (1, {"GATE": 0}, {"GATE": 1})]),
])
def test_width_plans(name, group, edge, expected):
    cell = cells.cell(name)
    plans = logic.width_plans(cell, cell.constraint_arc(group), edge)
    assert [(plan.stored, plan.levels, plan.load) for plan in plans] == expected


# the clock gate's low pulse: GATE = 1 reaches GCLK at the rise, and GATE = 0 must keep GCLK low
# after it, where GCLK fell with CLK at the first edge
@pytest.mark.parametrize("side, expected", [
    ({"GATE": cells.TOGGLE}, [(0, 1, cells.CAPTURE), (1, 0, cells.STILL)]),
    ({"GATE": 1}, [(0, 1, cells.CAPTURE)]),
    ({"GATE": 0}, [(1, 0, cells.STILL)]),
])
def test_clock_gate_pulse_is_a_capture_or_still_by_the_enable(side, expected):
    cell = cells.cell("dlclkp_2")
    arc = dataclasses.replace(cell.constraint_arc("width_CLK"), side=side)
    assert [(plan.stored, plan.final, plan.criterion) for plan in logic.width_plans(cell, arc, "fall")] == expected


def test_clear_holds_a_flop_at_zero():
    dfrtp = cells.cell("dfrtp_4")
    assert logic.cleared(dfrtp, {"D": 1, "RESET_B": 0})
    assert not logic.cleared(dfrtp, {"D": 1, "RESET_B": 1})
    assert not logic.cleared(cells.cell("dfxtp_1"), {"D": 0})
    assert not logic.cleared(cells.cell("dlxtn_2"), {"D": 0, "GATE_N": 0})


def test_arc_whose_pin_does_not_decide_the_outcome_fails():
    # with SCE at 1, D does not reach Q
    cell = cells.cell("sdfxtp_1")
    arc = dataclasses.replace(cell.constraint_arc("setup_D"), side={"SCE": 1, "SCD": 0})
    with pytest.raises(logic.LogicError, match="no stored value lets D decide"):
        logic.clocked_plans(cell, arc, "rise")


def test_scan_data_is_probed_with_d_at_either_level():
    cell = cells.cell("sdfxtp_1")
    plans = logic.clocked_plans(cell, cell.constraint_arc("hold_SCD"), "fall")
    assert [(plan.stored, plan.side, plan.levels) for plan in plans] == [
        (0, 0, {"D": 0, "SCE": 1}), (0, 1, {"D": 1, "SCE": 1})]


def test_side_without_a_level_fails():
    cell = cells.cell("sdfxtp_1")
    arc = dataclasses.replace(cell.constraint_arc("setup_D"), side={"SCE": 0})
    with pytest.raises(logic.LogicError, match="no level for SCD"):
        logic.clocked_plans(cell, arc, "rise")


@pytest.mark.parametrize("name, change, message", [
    ("dfxtp_1", dict(timing_type="setup_falling"), "only constraints against a rising"),
    ("dfxtp_1", dict(related_pin="D"), "only constraints against a rising"),
    ("dfrtp_4", dict(side={"CLK": 1, "D": 1}), "only a pulse that asserts the clear"),
    ("dlxtn_2", dict(criteria={"rise": cells.CAPTURE}), "only a low pulse that opens"),
    ("dlclkp_2", dict(criteria={"fall": cells.STILL}), "searched by capture alone"),
])
def test_layouts_that_are_not_built_fail(name, change, message):
    cell = cells.cell(name)
    base = {"dfxtp_1": "setup_D", "dfrtp_4": "width_RESET_B", "dlxtn_2": "width_GATE_N", "dlclkp_2": "width_CLK"}
    arc = dataclasses.replace(cell.constraint_arc(base[name]), **change)
    plans = logic.width_plans if arc.kind == "width" else logic.clocked_plans
    with pytest.raises(logic.LogicError, match=message):
        plans(cell, arc, next(iter(arc.criteria)))
