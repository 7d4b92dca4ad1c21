import pytest

from rageflop.ageing import corners
from rageflop.measure import bench, delay, delay_layout
from rageflop.measure.stimulus import Thresholds
from rageflop.spice import decks, ngspice

AGED_V = 0.0693


# template with alter against the corner netlist with numbers

@pytest.mark.ngspice
def test_alter_matches_written_shifts(extracted_job, monkeypatch, tmp_path):
    job = extracted_job("tt_025C_1v80_dc")
    monkeypatch.setattr(corners, "shift_set",
                        lambda corner, subcircuit: {key: AGED_V for key in subcircuit.device_keys().values()})
    subcircuit, shifts = bench.write_netlists(job)
    assert job.netlist.read_text().count(" dc 0.0693\n") == 12
    assert job.template.read_text().count(" dc 0\n") == 12

    plan = delay_layout.plan_benches(job.cell, delay.switch.SwitchLevel(subcircuit))[0]
    point = delay.deck_point("p0.a0s0", delay_layout.lay_out(job.cell, plan, 0.15, 0.008, Thresholds()), 0.008, Thresholds())
    expect = ["p0.a0s0.cell_rise", "p0.a0s0.cell_fall"]
    delays = {}
    for direct in (False, True):
        context = bench.deck_context(job, "delay", subcircuit, shifts, [point], direct=direct)
        deck = decks.render("delay.sp.j2", **context)
        assert deck.count("alter v.xdut.vshift_") == (0 if direct else 12)
        delays[direct] = ngspice.run(deck, f"delay_direct_{direct}", tmp_path / "runs", tmp_path / "cache", expect)
    for name in expect:
        assert delays[False][name] == pytest.approx(delays[True][name], rel=1e-3)


# error control

def test_finer_precision_scales_the_truncation_error_alone():
    fine = bench.Precision(step=0.25, tolerance=0.1)
    assert fine.tolerances("probe") == "reltol=2e-05 chgtol=1e-17 trtol=0.1 abstol=1e-12 vntol=1e-06"
    assert bench.Precision().options() == "method=gear reltol=0.0001 chgtol=1e-17 trtol=3 abstol=1e-12 vntol=1e-06 gmin=1e-15"
    assert fine.window_step(2e-9) == pytest.approx(2e-9 / bench.WINDOW_STEPS / 4)
    assert fine.fixed_step() == pytest.approx(bench.MAX_STEP_S / 4)


def test_precision_is_restored_after_an_error():
    with pytest.raises(RuntimeError):
        with bench.precision(0.25, 0.1):
            assert bench.PRECISION == bench.Precision(0.25, 0.1)
            raise RuntimeError("stop")
    assert bench.PRECISION == bench.Precision()
