import itertools

import pytest

from rageflop import cells
from rageflop.paths.design import PathError
from rageflop.paths.sensitise import evaluate, load_levels, sensitising_states, side_levels


# Liberty functions

@pytest.mark.parametrize("function, table", [
    ("(!A) | (!B)", [1, 1, 1, 0]),
    ("(!A&!B)", [1, 0, 0, 0]),
    ("(A&!B) | (!A&B)", [0, 1, 1, 0]),
    ("(!A&!B) | (A&B)", [1, 0, 0, 1]),
    ("A B + A'", [1, 1, 0, 1]),
    ("A ^ B * 1", [0, 1, 1, 0]),
    ("!(A | B)' & 1", [0, 1, 1, 1]),
])
def test_functions_are_evaluated(function, table):
    # table in the order A B = 00, 01, 10, 11
    values = [evaluate(function, {"A": a, "B": b}) for a, b in itertools.product((0, 1), repeat=2)]
    assert values == table


@pytest.mark.parametrize("function, message", [
    ("(A & B", "a parenthesis is not closed"),
    ("A & C", "pin C has no level"),
    ("A &", "it ends early"),
    ("A B)", "unexpected '\\)'"),
    ("A % B", "unexpected '%'"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(PathError, match=message):
        evaluate(function, {"A": 0, "B": 1})


# side inputs of the path set

@pytest.mark.parametrize("cell, pin, input_edge, output_edge, side", [
    ("inv_1", "A", "rise", "fall", {}),
    ("inv_1", "A", "fall", "rise", {}),
    ("buf_1", "A", "rise", "rise", {}),
    ("buf_1", "A", "fall", "fall", {}),
    ("nand2_1", "A", "rise", "fall", {"B": 1}),
    ("nand2_1", "B", "fall", "rise", {"A": 1}),
    ("nor2_1", "A", "rise", "fall", {"B": 0}),
    ("nor2_1", "B", "fall", "rise", {"A": 0}),
    ("xor2_1", "A", "rise", "rise", {"B": 0}),
    ("xor2_1", "A", "rise", "fall", {"B": 1}),
    ("xor2_1", "B", "fall", "fall", {"A": 0}),
    ("xor2_1", "B", "fall", "rise", {"A": 1}),
    ("xnor2_1", "A", "rise", "fall", {"B": 0}),
    ("xnor2_1", "A", "rise", "rise", {"B": 1}),
    ("xnor2_1", "B", "fall", "rise", {"A": 0}),
    ("xnor2_1", "B", "fall", "fall", {"A": 1}),
])
def test_side_levels_of_each_gate(cell, pin, input_edge, output_edge, side):
    output = cells.cell(cell).outputs[0]
    assert side_levels(f"sky130_fd_sc_hd__{cell}", pin, output, input_edge, output_edge) == side
    assert sensitising_states(cell, pin, output, input_edge, output_edge) == [side]


def test_bench_side_is_the_side_of_the_library_table():
    # The bench must hold each gate as the delay table of the same sense was measured.
    for name in cells.PATH_SET:
        cell = cells.cell(name)
        for arc in cell.delay_arcs:
            for input_edge in ("rise", "fall"):
                output_edge = input_edge if arc.timing_sense == "positive_unate" else \
                    {"rise": "fall", "fall": "rise"}[input_edge]
                assert side_levels(name, arc.related_pin, arc.pin, input_edge, output_edge) == arc.sides[0], \
                    (name, arc.related_pin, arc.timing_sense, input_edge)


@pytest.mark.parametrize("cell, pin, input_edge, output_edge", [
    ("inv_1", "A", "rise", "rise"),
    ("buf_1", "A", "fall", "rise"),
    ("nand2_1", "A", "rise", "rise"),
    ("nor2_1", "B", "fall", "fall"),
])
def test_edge_that_the_function_cannot_make_fails(cell, pin, input_edge, output_edge):
    output = cells.cell(cell).outputs[0]
    with pytest.raises(PathError, match=f"no level of the other inputs .* makes {pin} {input_edge}"):
        side_levels(cell, pin, output, input_edge, output_edge)


def test_side_tied_against_the_edge_fails():
    with pytest.raises(PathError, match="B tied to 0"):
        side_levels("nand2_1", "A", "Y", "rise", "fall", {"B": 0})
    assert side_levels("nand2_1", "A", "Y", "rise", "fall", {"B": 1}) == {"B": 1}


@pytest.mark.parametrize("cell, pin, output, input_edge, output_edge, message", [
    ("dfrtp_4", "CLK", "Q", "rise", "rise", "not a combinational cell"),
    ("nand2_1", "C", "Y", "rise", "fall", "has no arc from C to Y"),
    ("nand2_1", "A", "Y", "up", "fall", "edge 'up' is neither rise nor fall"),
])
def test_bad_arc_fails(cell, pin, output, input_edge, output_edge, message):
    with pytest.raises(PathError, match=message):
        side_levels(cell, pin, output, input_edge, output_edge)


# loads

@pytest.mark.parametrize("cell, pin, levels", [
    ("inv_1", "A", {}),
    ("nand2_1", "A", {"B": 1}),
    ("nand2_1", "B", {"A": 1}),
    ("nor2_1", "A", {"B": 0}),
    ("xor2_1", "B", {"A": 0}),
    ("xnor2_1", "A", {"B": 0}),
    ("dfrtp_4", "CLK", {"D": 0, "RESET_B": 1}),
    ("dfrtp_4", "D", {"CLK": 0, "RESET_B": 1}),
    ("dlclkp_2", "CLK", {"GATE": 1}),
])
def test_load_levels(cell, pin, levels):
    assert load_levels(cell, pin) == levels


def test_load_on_a_missing_pin_fails():
    with pytest.raises(PathError, match="has no input Q"):
        load_levels("dfrtp_4", "Q")
