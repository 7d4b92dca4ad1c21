import pytest

from rageflop.liberty.header import kit_thresholds
from rageflop.measure import constraint
from rageflop.spice import ngspice
from tests.measure.test_history import PS, written_job

STOPPED = 'ngspice reported \'doAnalyses: TRAN:  Timestep too small; time = 1.50806e-09\''


class Recorder:
    """Stands in for ngspice.run: fails with each given error in turn, then returns a value for every name."""

    def __init__(self, *errors):
        self.errors = list(errors)
        self.calls = []

    def __call__(self, deck, name, run_dir, cache, expect):
        self.calls.append((deck, name, run_dir))
        if self.errors:
            raise ngspice.NgspiceError(self.errors.pop(0))
        return {key: -30 * PS for key in expect}


def switch_ramps(deck):
    """Rise times of the history switch controls that a deck closes."""
    ramps = set()
    for line in deck.splitlines():
        if "@vhist_" in line and "[pwl]" in line:
            times = [float(value) for value in line.split("[")[2].split("]")[0].split()[0::2]]
            if len(times) == 5:
                ramps.add(round(times[2] - times[1], 15))
    return ramps


def search(tmp_path, monkeypatch, recorder, group="hold_D", points=((0.04, 0.04),)):
    job = written_job(tmp_path, "dfxtp_1", "tt_025C_1v80")
    arc = job.cell.constraint_arc(group)
    monkeypatch.setattr(ngspice, "run", recorder)
    seeds = {(edge, point): (-30 * PS, 2 * PS) for edge in arc.edges for point in points}
    return job, constraint.search(job, arc, list(points), seeds, kit_thresholds(), "retry")


def test_a_session_stopped_by_the_time_step_runs_again_with_slower_switch_ramps(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED)
    job, results = search(tmp_path, monkeypatch, recorder)
    (first, _, first_dir), (second, name, second_dir) = recorder.calls
    assert name == "retry_ramp20" and second_dir.name == first_dir.name + "_ramp20"
    assert switch_ramps(first) == {10 * PS}
    assert switch_ramps(second) == {20 * PS}
    assert results[(0.04, 0.04)]["rise_switch_ramp"] == 20 * PS
    assert results[(0.04, 0.04)]["rise"] == -30 * PS


def test_a_session_that_runs_keeps_its_ramps(tmp_path, monkeypatch):
    recorder = Recorder()
    _, results = search(tmp_path, monkeypatch, recorder)
    assert len(recorder.calls) == 1
    assert "rise_switch_ramp" not in results[(0.04, 0.04)]


def test_another_ngspice_error_is_not_run_again(tmp_path, monkeypatch):
    recorder = Recorder("ngspice reported 'singular matrix'")
    with pytest.raises(ngspice.NgspiceError, match="singular matrix"):
        search(tmp_path, monkeypatch, recorder)
    assert len(recorder.calls) == 1


def test_each_slower_ramp_runs_in_turn(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED, STOPPED)
    _, results = search(tmp_path, monkeypatch, recorder)
    assert [switch_ramps(deck) for deck, _, _ in recorder.calls] == [{10 * PS}, {20 * PS}, {50 * PS}]
    assert results[(0.04, 0.04)]["fall_switch_ramp"] == 50 * PS


def test_a_stop_at_every_ramp_fails(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED, STOPPED, STOPPED, STOPPED)
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        search(tmp_path, monkeypatch, recorder)
    assert len(recorder.calls) == 4


def test_another_error_in_a_slower_run_is_not_run_again(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED, "ngspice reported 'singular matrix'")
    with pytest.raises(ngspice.NgspiceError, match="singular matrix"):
        search(tmp_path, monkeypatch, recorder)
    assert len(recorder.calls) == 2


def test_a_deck_without_history_switches_is_not_run_again(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED)
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        search(tmp_path, monkeypatch, recorder, group="width_CLK", points=((0.04,),))
    assert len(recorder.calls) == 1
