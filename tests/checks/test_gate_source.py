import math

import pytest

from rageflop.checks import gate_source
from rageflop.spice import netlist, ngspice

SVT, HVT = gate_source.MODELS


def shifted(errors, base=0.5):
    """Sweep result whose thresholds miss each shift by the given error (volts)."""
    return {model: {0: base, **{shift: base + shift + error for shift, error in by_shift.items()}} for model, by_shift in errors.items()}


# ngspice runs

@pytest.mark.ngspice
def test_increase_follows_the_shift(tmp_path):
    shifts = (0, 0.025, 0.05, 0.1)
    result = gate_source.sweep(gate_source.MODELS, shifts, run_dir=tmp_path / "run", cache_dir=tmp_path / "cache")

    assert set(result) == set(gate_source.MODELS)
    for model, by_shift in result.items():
        assert list(by_shift) == list(shifts)
        for shift, value in by_shift.items():
            assert 0 < value < gate_source.STOP
            assert abs(value - by_shift[0] - shift) <= gate_source.LIMIT, f"{model} at {shift} V: {by_shift}"
    assert result[HVT][0] > result[SVT][0]
    assert gate_source.over_limit(gate_source.vth_increase_errors(result)) == []


@pytest.mark.ngspice
def test_missing_model_fails_by_name(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="nokit_pfet"):
        gate_source.sweep(("nokit_pfet",), (0, 0.05), run_dir=tmp_path / "run", cache_dir=tmp_path / "cache")


@pytest.mark.ngspice
def test_sweep_short_of_the_current_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="out of interval"):
        gate_source.sweep((SVT,), (0, 0.05), stop=0.3, run_dir=tmp_path / "run", cache_dir=tmp_path / "cache")


# deck text

def test_deck_uses_the_cell_gate_source():
    deck = gate_source.render((HVT,), (0, 0.05), 1.0, 0.15)
    lines = deck.splitlines()
    instance = gate_source.instance_name(HVT)
    source = netlist.source_name(instance)
    gate = netlist.gate_net(instance)

    assert lines[0].startswith("* rageflop")
    assert f"{source} {gate} gate dc 0" in lines
    assert f"{instance} drain_{instance} {gate} supply supply {HVT} w=1 l=0.15" in lines
    assert "set num_threads=1" in lines
    assert f"let target_{instance} = 6.66666667e-07" in lines
    assert deck.count(".lib ") == 1


def test_target_scales_with_size():
    deck = gate_source.render((SVT,), (0,), 2.0, 0.5)
    assert f"let target_{gate_source.instance_name(SVT)} = 4e-07" in deck.splitlines()


@pytest.mark.parametrize(
    "models, shifts, size",
    [
        ((), (0,), (1.0, 0.15)),
        (("sky130 pfet",), (0,), (1.0, 0.15)),
        ((SVT, SVT), (0,), (1.0, 0.15)),
        ((SVT,), (), (1.0, 0.15)),
        ((SVT,), (0, 0.05, 0.05), (1.0, 0.15)),
        ((SVT,), (0, math.nan), (1.0, 0.15)),
        ((SVT,), (0,), (0.0, 0.15)),
    ],
)
def test_bad_inputs_are_refused(models, shifts, size):
    with pytest.raises(ValueError):
        gate_source.render(models, shifts, *size)


def test_gate_source_readback_is_checked(tmp_path, monkeypatch):
    instance = gate_source.instance_name(SVT)

    def run(deck, name, run_dir, cache_dir, expect):
        return {f"vth_{instance}_s0": 0.76, f"shift_{instance}_s0": 0.0, f"vth_{instance}_s1": 0.81, f"shift_{instance}_s1": 0.049}

    monkeypatch.setattr(gate_source.ngspice, "run", run)
    with pytest.raises(gate_source.VthError, match="0.049"):
        gate_source.sweep((SVT,), (0, 0.05), run_dir=tmp_path / "run", cache_dir=tmp_path / "cache")


# bound

def test_error_just_inside_the_limit_passes():
    errors = gate_source.vth_increase_errors(shifted({SVT: {0.05: 0.99e-3}}))
    assert errors[SVT] == pytest.approx(0.99e-3, abs=1e-12)
    assert gate_source.over_limit(errors) == []


def test_error_just_past_the_limit_fails():
    errors = gate_source.vth_increase_errors(shifted({SVT: {0.05: -1.01e-3}}))
    assert gate_source.over_limit(errors) == [SVT]


@pytest.mark.parametrize("first, second", [(0.3e-3, -0.7e-3), (-0.7e-3, 0.3e-3)])
def test_worst_shift_is_picked(first, second):
    errors = gate_source.vth_increase_errors(shifted({SVT: {0.025: first, 0.05: second}}))
    assert errors[SVT] == pytest.approx(0.7e-3, abs=1e-12)


@pytest.mark.parametrize("svt_error, hvt_error, failing", [(0.4e-3, 1.2e-3, [HVT]), (1.2e-3, 0.4e-3, [SVT])])
def test_each_model_is_judged_on_its_own(svt_error, hvt_error, failing):
    errors = gate_source.vth_increase_errors(shifted({SVT: {0.05: svt_error}, HVT: {0.05: hvt_error}}))
    assert gate_source.over_limit(errors) == failing


@pytest.mark.parametrize(
    "result",
    [
        {},
        {SVT: {0.025: 0.52, 0.05: 0.55}},
        {SVT: {0: 0.5}},
    ],
)
def test_result_without_a_comparison_is_refused(result):
    with pytest.raises(ValueError):
        gate_source.vth_increase_errors(result)


# command line

def test_command_line_exit_codes(monkeypatch, capsys):
    monkeypatch.setattr(gate_source, "sweep", lambda **options: shifted({SVT: {0.05: 0.2e-3}}))
    assert gate_source.main([]) == 0
    assert SVT in capsys.readouterr().out

    monkeypatch.setattr(gate_source, "sweep", lambda **options: shifted({SVT: {0.05: 1.5e-3}}))
    assert gate_source.main([]) == 1

    def broken(**options):
        raise ngspice.NgspiceError("no run")

    monkeypatch.setattr(gate_source, "sweep", broken)
    assert gate_source.main([]) == 2
    assert "no run" in capsys.readouterr().err
