from pathlib import Path

import pytest

from rageflop import cells
from rageflop.measure import leakage
from rageflop.measure.bench import CharacterizationError
from rageflop.spice.netlist import read_subcircuit
from rageflop.spice.switch import SwitchLevel

HERE = Path(__file__).resolve().parents[1]
LATCH = cells.Cell("nokit_latch_1", ["D", "G"], ["Q"], "G",
                   {"kind": "latch", "names": ["IQ", "IQ_N"], "enable": "G", "data_in": "D"}, {"Q": "IQ"}, [], [])


def model(path, name):
    return SwitchLevel(read_subcircuit(path, name))


def fixture(name):
    cell = cells.cell(name)
    return cell, model(HERE / "fixtures" / f"{cell.full_name}.spice", cell.full_name)


def test_small_latch_has_every_state_its_function_allows():
    states = leakage.leakage_states(LATCH, model(HERE / "cases" / "netlists" / "latch.sp", "nokit_latch_1"))
    # transparent (G high), Q follows D; closed, Q keeps either value
    assert [when for when, _, _ in states] == ["!D&!G&!Q", "!D&!G&Q", "!D&G&!Q", "D&!G&!Q", "D&!G&Q", "D&G&Q"]
    for when, outputs, values in states:
        assert outputs == {"Q": 0 if when.endswith("!Q") else 1}
        assert values["n1"] == outputs["Q"] and values["nq"] == 1 - outputs["Q"]


def test_gate_has_one_state_per_input_vector_named_by_inputs():
    cell, switch_model = fixture("nand2_1")
    states = leakage.leakage_states(cell, switch_model)
    assert [(when, outputs) for when, outputs, _ in states] == [
        ("!A&!B", {"Y": 1}), ("!A&B", {"Y": 1}), ("A&!B", {"Y": 1}), ("A&B", {"Y": 0})]


def test_reset_flop_loses_the_stored_one_while_reset_is_held():
    cell, switch_model = fixture("dfrtp_4")
    whens = [when for when, _, _ in leakage.leakage_states(cell, switch_model)]
    assert len(whens) == 12
    held = [when for when in whens if "!RESET_B" in when.split("&")]
    assert held == ["!CLK&!D&!RESET_B&!Q", "!CLK&D&!RESET_B&!Q", "CLK&!D&!RESET_B&!Q", "CLK&D&!RESET_B&!Q"]


def test_clock_gate_states_name_gclk_and_hide_the_latch():
    cell, switch_model = fixture("dlclkp_2")
    whens = [when for when, _, _ in leakage.leakage_states(cell, switch_model)]
    assert whens == ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK",
                     "CLK&GATE&!GCLK", "CLK&GATE&GCLK"]


def test_flop_states_keep_the_order_and_names_of_the_first_slice():
    cell, switch_model = fixture("dfxtp_1")
    whens = [when for when, _, _ in leakage.leakage_states(cell, switch_model)]
    assert whens == ["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q", "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q",
                     "CLK&D&Q"]


def test_netlist_that_cannot_store_fails():
    inverter = model(HERE / "cases" / "netlists" / "parallel_pmos.sp", "nokit_inv_2")
    cell = cells.Cell("nokit_inv_2", ["A"], ["Y"], "A",
                      {"kind": "latch", "names": ["IQ", "IQ_N"], "enable": "A", "data_in": "A"}, {"Y": "IQ"}, [], [])
    with pytest.raises(CharacterizationError, match="no data levels store 0"):
        leakage.leakage_states(cell, inverter)


def test_unknown_state_kind_fails():
    cell = cells.Cell("nokit_1", ["A"], ["Y"], "A", {"kind": "nokit"}, {"Y": "A"}, [], [])
    with pytest.raises(CharacterizationError, match="no leakage states for state kind 'nokit'"):
        leakage.storage_pin(cell)


# the bench, with made-up ngspice results

def results(job, expect, level=None, power=2e-11):
    values = {}
    for key in expect:
        if key.startswith("power_"):
            values[key] = power
    states = leakage.leakage_states(job.cell, SwitchLevel(read_subcircuit(job.extracted, job.cell.full_name)))
    for index, (_, outputs, _) in enumerate(states):
        values[f"level_p{index}_q"] = outputs["Q"] * 1.8 if level is None or index else level
    return values


def test_leakage_group_names_every_state(job, monkeypatch):
    decks = []

    def run(deck, name, run_dir, cache, expect):
        decks.append(deck)
        return results(job, expect)

    monkeypatch.setattr(leakage.ngspice, "run", run)
    group = leakage.leakage_group(job, None)
    assert [state["when"] for state in group["states"]][:2] == ["!CLK&!D&!Q", "!CLK&!D&Q"]
    assert decks[0].count(".nodeset v(xp7.") > 10 and "xp8" not in decks[0]


@pytest.mark.parametrize("level, passes", [(0.1799, True), (0.1801, False)])
def test_state_that_settles_away_from_its_level_fails(job, monkeypatch, level, passes):
    monkeypatch.setattr(leakage.ngspice, "run", lambda deck, name, run_dir, cache, expect: results(job, expect, level))
    if passes:
        leakage.leakage_group(job, None)
    else:
        with pytest.raises(CharacterizationError, match=r"leakage state !CLK&!D&!Q settled with Q at 0\.180 V"):
            leakage.leakage_group(job, None)


def test_power_that_is_not_positive_fails(job, monkeypatch):
    monkeypatch.setattr(leakage.ngspice, "run",
                        lambda deck, name, run_dir, cache, expect: results(job, expect, power=-1e-12))
    with pytest.raises(CharacterizationError, match="is -1.000e-12 W, not positive"):
        leakage.leakage_group(job, None)


def test_missing_output_level_fails(job, monkeypatch):
    def run(deck, name, run_dir, cache, expect):
        values = results(job, expect)
        del values["level_p3_q"]
        return values

    monkeypatch.setattr(leakage.ngspice, "run", run)
    with pytest.raises(CharacterizationError, match="printed no level_p3_q for state !CLK&D&Q"):
        leakage.leakage_group(job, None)
