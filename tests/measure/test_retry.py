import pytest

from rageflop.liberty.header import kit_thresholds
from rageflop.measure import bench, constraint
from rageflop.spice import ngspice
from tests.measure.test_history import PS, written_job

STOPPED = 'ngspice reported \'doAnalyses: TRAN:  Timestep too small; time = 1.50806e-09\''
# long enough that its probes run under the error control
SLOW = (1.5, 1.5)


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


def largest_steps(deck):
    """The largest time step of every transient of a deck, in seconds."""
    return {float(line.split()[4]) for line in deck.splitlines() if line.strip().startswith("tran ")}


def search(tmp_path, monkeypatch, recorder, group="hold_D", points=(SLOW,)):
    job = written_job(tmp_path, "dfxtp_1", "tt_025C_1v80")
    arc = job.cell.constraint_arc(group)
    monkeypatch.setattr(ngspice, "run", recorder)
    seeds = {(edge, point): (-30 * PS, 2 * PS) for edge in arc.edges for point in points}
    return job, constraint.search(job, arc, list(points), seeds, kit_thresholds(), "retry")


def test_a_session_stopped_by_the_time_step_runs_again_at_the_fixed_step(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED)
    _, results = search(tmp_path, monkeypatch, recorder)
    (first, _, first_dir), (second, name, second_dir) = recorder.calls
    assert name == "retry_fixed" and second_dir.name == first_dir.name + "_fixed"
    assert min(largest_steps(first)) > bench.PRECISION.fixed_step()
    assert [pytest.approx(bench.PRECISION.fixed_step(), rel=1e-3)] == sorted(largest_steps(second))
    assert results[SLOW]["rise_fixed_step"] is True and results[SLOW]["fall_fixed_step"] is True
    assert results[SLOW]["rise"] == -30 * PS


def test_a_session_that_runs_keeps_the_error_control(tmp_path, monkeypatch):
    recorder = Recorder()
    _, results = search(tmp_path, monkeypatch, recorder)
    assert len(recorder.calls) == 1
    assert "rise_fixed_step" not in results[SLOW]


def test_another_ngspice_error_is_not_run_again(tmp_path, monkeypatch):
    recorder = Recorder("ngspice reported 'singular matrix'")
    with pytest.raises(ngspice.NgspiceError, match="singular matrix"):
        search(tmp_path, monkeypatch, recorder)
    assert len(recorder.calls) == 1


def test_a_second_stop_fails(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED, STOPPED)
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        search(tmp_path, monkeypatch, recorder)
    assert len(recorder.calls) == 2


def test_a_session_already_at_the_fixed_step_is_not_run_again(tmp_path, monkeypatch):
    recorder = Recorder(STOPPED)
    with pytest.raises(ngspice.NgspiceError, match="Timestep too small"):
        search(tmp_path, monkeypatch, recorder, points=((0.01, 0.01),))
    assert len(recorder.calls) == 1
    assert [pytest.approx(bench.PRECISION.fixed_step(), rel=1e-3)] == sorted(largest_steps(recorder.calls[0][0]))
