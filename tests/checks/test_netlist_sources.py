import json
import math
from pathlib import Path

import pytest

from rageflop.ageing import corners
from rageflop.checks import gate_source, netlist_sources
from rageflop.checks.netlist_sources import SourceError
from rageflop.measure.bench import write_netlists
from rageflop.spice import netlist, ngspice

CASES = Path(__file__).resolve().parents[1] / "cases" / "gate_sources"
WRITTEN = CASES / "written.sp"
NAND = "nokit_nand2_2"
LIMIT = gate_source.LIMIT


def edited(tmp_path, old, new, case=WRITTEN):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new))
    return path


def results(errors, base=0.8):
    """Results of one netlist whose devices miss their shifts by the given errors (volts)."""
    expected = {f"g{index}:VPWR:Y": 0.05 for index in range(len(errors))}
    rows = [dict(key=key, instance=f"X{index}", written_v=0.05, expected_v=0.05, vth_zero_v=base,
                 vth_written_v=base + 0.05 + error)
            for index, (key, error) in enumerate(zip(expected, errors))]
    return dict(cell="nokit_1", corner=corners.FRESH, expected=expected, rows=rows)


def fake_sweep(devices, run_dir, cache_dir, netlist="", **options):
    """Thresholds that follow each device's written value exactly."""
    return {device.key: {"written": 0.8 + device.written_v, "zero": 0.8} for device in devices}


# cut-out

def test_every_key_has_its_own_lines():
    cut = netlist_sources.cut_out(WRITTEN, NAND)

    assert list(cut) == ["A:VPWR:Y", "B:VPWR:Y", "B:VPWR:Y#2"]
    first, second, third = cut.values()
    assert first.source == "vshift_x2 shifted_gate_x2 A dc 0.0692872804".split()
    assert first.device == ("X2 Y shifted_gate_x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt "
                            "ad=0.135 pd=1.27 as=0.27 ps=2.54 w=1 l=0.15").split()
    assert (first.written_v, first.w, first.l) == (0.0692872804, 1.0, 0.15)
    assert second.source == "vshift_x3 shifted_gate_x3 B dc 0.025".split()
    assert second.device[0] == "X3" and (second.w, second.l) == (0.42, 0.15)
    assert third.source == "vshift_x4 shifted_gate_x4 B dc -0.01".split()
    assert third.device[5] == "sky130_fd_pr__pfet_01v8" and third.written_v == -0.01


def test_bench_lines_keep_the_written_source_and_device():
    bench = netlist_sources.cut_out(WRITTEN, NAND)["B:VPWR:Y#2"].bench()

    assert bench["source"] == "vshift_x4 shifted_gate_x4 gate dc -0.01"
    assert bench["device"] == "X4 drain_x4 shifted_gate_x4 supply supply sky130_fd_pr__pfet_01v8 w=0.84 l=0.3"
    assert bench["target"] == "2.8e-07"


def test_keys_and_values_match_the_writer(tmp_path):
    source = netlist.read_subcircuit(CASES.parent / "netlists" / "parallel_pmos.sp", "nokit_inv_2")
    shifts = {key: 0.01 * (number + 1) for number, key in enumerate(source.device_keys().values())}
    path = tmp_path / "parallel_pmos.sp"
    path.write_text(netlist.write_subcircuit(source, shifts))

    cut = netlist_sources.cut_out(path, "nokit_inv_2")
    assert list(cut) == ["A:VPWR:Y", "A:VPWR:Y#2"]
    assert {key: device.written_v for key, device in cut.items()} == pytest.approx(shifts, abs=1e-12)


def test_missing_device_fails():
    cut = netlist_sources.cut_out(WRITTEN, NAND)
    expected = {"A:VPWR:Y": 0.05, "B:VPWR:Y": 0.05, "B:VPWR:Y#2": 0.05, "B:VPWR:a_1_1": 0.05}
    with pytest.raises(SourceError, match="B:VPWR:a_1_1"):
        netlist_sources.match(cut, expected, WRITTEN)


def test_device_the_shift_set_does_not_name_fails():
    cut = netlist_sources.cut_out(WRITTEN, NAND)
    with pytest.raises(SourceError, match="B:VPWR:Y#2"):
        netlist_sources.match(cut, {"A:VPWR:Y": 0.05, "B:VPWR:Y": 0.05}, WRITTEN)


def test_match_follows_the_shift_set_order():
    cut = netlist_sources.cut_out(WRITTEN, NAND)
    order = ["B:VPWR:Y#2", "A:VPWR:Y", "B:VPWR:Y"]
    assert [device.key for device in netlist_sources.match(cut, dict.fromkeys(order, 0.0), WRITTEN)] == order


def test_netlist_without_gate_sources_fails():
    with pytest.raises(SourceError, match="no gate source drives the gate A of X1"):
        netlist_sources.cut_out(CASES / "no_gate_source.sp", "nokit_inv_1")


def test_garbled_source_line_fails():
    with pytest.raises(SourceError, match="garbled_source.sp:5: .* is not NAME NODE NODE dc VALUE"):
        netlist_sources.cut_out(CASES / "garbled_source.sp", "nokit_inv_1")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("dc 0.025", "dc 25mV", "'25mV' is not a number"),
        ("dc 0.025", "dc nan", "not a finite number"),
        ("w=0.42 l=0.15", "w0.42 l=0.15", "'w0.42' is not NAME=VALUE"),
        ("w=0.42 l=0.15", "l=0.15", "X3 has no w"),
        ("w=0.84 l=0.3", "w=0.84 l=0", "X4 has l=0"),
        ("Cw0 Y VGND 1e-16", "R1 Y VGND 10", "neither a MOS, a capacitor nor a gate source"),
        ("vshift_x3 shifted_gate_x3 B", "vshift_x9 shifted_gate_x3 B", "X3 is driven by vshift_x9"),
        ("X3 VPWR shifted_gate_x3", "X3 VPWR B", "no gate source drives the gate B of X3"),
        ("vshift_x4 shifted_gate_x4 B dc -0.01", "vshift_x4 shifted_gate_x3 B dc -0.01", "driven by a second source"),
        ("Cw0 Y VGND 1e-16", "Cw0 Y VGND 1e-16\nvshift_x9 shifted_gate_x9 B dc 0", "vshift_x9 drives no pMOS gate"),
        ("X3 VPWR shifted_gate_x3", "X3.1 VPWR shifted_gate_x3", "X3.1 is not a plain SPICE name"),
        (".ends nokit_nand2_2", "", "has no .ends"),
        (".subckt nokit_nand2_2", ".subckt nokit_nand2_1", "holds no subcircuit nokit_nand2_2"),
    ],
)
def test_unparsed_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(SourceError, match=message):
        netlist_sources.cut_out(edited(tmp_path, old, new), NAND)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SourceError, match="is missing"):
        netlist_sources.cut_out(tmp_path / "nokit_1.sp", "nokit_1")


def test_netlist_without_pmos_fails(tmp_path):
    path = tmp_path / "nmos.sp"
    path.write_text(".subckt nokit_1 A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends nokit_1\n")
    with pytest.raises(SourceError, match="has no pMOS"):
        netlist_sources.cut_out(path, "nokit_1")


def test_deck_holds_every_device_once():
    devices = list(netlist_sources.cut_out(WRITTEN, NAND).values())
    lines = netlist_sources.render(devices, str(WRITTEN)).splitlines()

    assert lines[0].startswith("* rageflop")
    assert sum(line.startswith(".lib ") for line in lines) == 1
    assert "set num_threads=1" in lines
    for device in devices:
        bench = device.bench()
        assert lines.count(bench["source"]) == 1 and lines.count(bench["device"]) == 1
    assert sum(line.strip().startswith("dc vgate") for line in lines) == 2
    assert sum(line.strip().startswith("alter ") for line in lines) == 1


def test_empty_device_list_is_refused():
    with pytest.raises(ValueError):
        netlist_sources.render([])


def test_readback_is_checked(tmp_path, monkeypatch):
    devices = [netlist_sources.cut_out(WRITTEN, NAND)["B:VPWR:Y"]]

    def run(deck, name, run_dir, cache_dir, expect):
        return {"vth_x3_written": 0.85, "vth_x3_zero": 0.8, "shift_x3_written": 0.025, "shift_x3_zero": 0.001}

    monkeypatch.setattr(netlist_sources.gate_source, "run_logged", run)
    with pytest.raises(gate_source.VthError, match="zero sweep"):
        netlist_sources.sweep(devices, tmp_path / "run", tmp_path / "cache")


# judgement

@pytest.mark.parametrize("error", [1.01e-3, -1.01e-3])
def test_error_just_past_the_limit_fails(error):
    items = netlist_sources.verdicts(results([0.2e-3, error]))
    assert [item.key for item in netlist_sources.misses(items)] == ["g1:VPWR:Y"]


@pytest.mark.parametrize("error", [0.99e-3, -0.99e-3])
def test_error_just_inside_the_limit_passes(error):
    items = netlist_sources.verdicts(results([error, 0.2e-3]))
    assert items[0].error_v == pytest.approx(error, abs=1e-12)
    assert netlist_sources.misses(items) == []


@pytest.mark.parametrize("errors, worst", [([0.3e-3, -0.7e-3], "g1:VPWR:Y"), ([-0.7e-3, 0.3e-3], "g0:VPWR:Y")])
def test_worst_device_is_picked(errors, worst):
    assert netlist_sources.worst(netlist_sources.verdicts(results(errors))).key == worst


def test_error_is_against_the_shift_set_not_the_written_value():
    data = results([0.0])
    data["rows"][0].update(written_v=-0.05, vth_written_v=0.8 - 0.05)
    item = netlist_sources.verdicts(data)[0]
    assert item.error_v == pytest.approx(-0.1, abs=1e-12)
    assert netlist_sources.misses([item]) == [item]


def without_row(data):
    data["rows"].pop()
    return data


def with_field(field, value):
    def change(data):
        data["rows"][0][field] = value
        return data
    return change


@pytest.mark.parametrize(
    "change, message",
    [
        (without_row, "no result for g1:VPWR:Y"),
        (with_field("vth_zero_v", None), "vth_zero_v is null"),
        (with_field("vth_written_v", math.nan), "not a finite number"),
        (with_field("written_v", True), "written_v is true"),
        (lambda data: dict(data, expected={}), "name no devices"),
        (lambda data: dict(data, expected=dict(data["expected"], **{"g0:VPWR:Y": "50m"})), "shift set value is \"50m\""),
        (lambda data: dict(data, expected=[1, 2]), "results lack"),
        (with_field("instance", None), "names no instance"),
        (lambda data: {key: value for key, value in data.items() if key != "rows"}, "results lack .*'rows'"),
        (lambda data: dict(data, expected={"g0:VPWR:Y": 0.05}), "g1:VPWR:Y, which the shift set does not name"),
    ],
)
def test_incomplete_results_fail(change, message):
    with pytest.raises(SourceError, match=message):
        netlist_sources.verdicts(change(results([0.1e-3, 0.2e-3])))


def test_no_devices_to_judge_fails():
    with pytest.raises(SourceError):
        netlist_sources.misses([])


# command line

def write_results(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return str(path)


def test_judge_prints_a_line_per_device(tmp_path, capsys):
    passing = write_results(tmp_path, "pass.json", results([0.1e-3, -0.2e-3]))
    failing = write_results(tmp_path, "miss.json", results([0.1e-3, -1.5e-3]))

    assert netlist_sources.main(["judge", passing]) == 0
    out = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in out] == ["pass", "pass", "worst"]

    assert netlist_sources.main(["judge", failing, passing]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[1].startswith("miss gate-source nokit_1.tt_025C_1v80 g1:VPWR:Y (X1)")
    assert len(out) == 6


@pytest.mark.parametrize("content", [None, "{", '{"rows": []}'])
def test_judge_of_missing_or_garbled_results_fails(tmp_path, capsys, content):
    path = tmp_path / "results.json"
    if content is not None:
        path.write_text(content)
    passing = write_results(tmp_path, "pass.json", results([0.1e-3]))
    assert netlist_sources.main(["judge", str(path), passing]) == 2
    assert "gate-source:" in capsys.readouterr().err


def test_judge_of_nothing_fails():
    assert netlist_sources.main(["judge"]) == 2


def test_corner_check_reads_the_written_file(extracted_job, monkeypatch, capsys):
    job = extracted_job("tt_025C_1v80_dc")
    write_netlists(job)
    monkeypatch.setattr(netlist_sources, "sweep", fake_sweep)

    assert netlist_sources.main(["measure", "dfxtp_1", job.corner, "--build", str(job.build)]) == 0
    path = netlist_sources.results_path(job.build, "dfxtp_1", job.corner)
    data = json.loads(path.read_text())
    assert len(data["rows"]) == 12 and len(data["expected"]) == 12
    assert netlist_sources.main(["judge", str(path)]) == 0

    # one source written with the opposite sign
    text = job.netlist.read_text()
    line = next(line for line in text.splitlines() if line.startswith("vshift_x3 "))
    value = line.split()[-1]
    job.netlist.write_text(text.replace(line, line.replace(f"dc {value}", f"dc -{value}")))
    capsys.readouterr()

    assert netlist_sources.main(["measure", "dfxtp_1", job.corner, "--build", str(job.build)]) == 0
    assert netlist_sources.main(["judge", str(path)]) == 1
    misses = [line for line in capsys.readouterr().out.splitlines() if line.startswith("miss")]
    assert len(misses) == 1 and "CLK:VPWR:a_27_47 (X3)" in misses[0]


def test_corner_check_of_a_missing_netlist_fails(extracted_job, capsys):
    job = extracted_job("tt_025C_1v80_dc")
    assert netlist_sources.main(["measure", "dfxtp_1", job.corner, "--build", str(job.build)]) == 2
    assert "is missing" in capsys.readouterr().err


# ngspice runs

@pytest.mark.ngspice
def test_reversed_source_fails_by_name(tmp_path, capsys):
    expected = {"A:VPWR:m": 0.03, "m:VPWR:Y": 0.06}
    rows = netlist_sources.measure(CASES / "reversed.sp", "nokit_buf_2", expected, tmp_path / "run", tmp_path / "cache")
    data = dict(cell="nokit_buf_2", corner="tt_025C_1v80_dc", expected=expected, rows=rows)

    items = netlist_sources.verdicts(data)
    assert [item.key for item in netlist_sources.misses(items)] == ["m:VPWR:Y"]
    assert items[0].increase_v == pytest.approx(0.03, abs=LIMIT)
    assert items[1].increase_v == pytest.approx(-0.06, abs=LIMIT)

    assert netlist_sources.main(["judge", write_results(tmp_path, "reversed.json", data)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("pass gate-source nokit_buf_2.tt_025C_1v80_dc A:VPWR:m (X1)")
    assert out[1].startswith("miss gate-source nokit_buf_2.tt_025C_1v80_dc m:VPWR:Y (X3)")


@pytest.mark.ngspice
def test_sweep_short_of_the_current_fails(tmp_path):
    devices = list(netlist_sources.cut_out(CASES / "reversed.sp", "nokit_buf_2").values())
    with pytest.raises(ngspice.NgspiceError, match="out of interval"):
        netlist_sources.sweep(devices, tmp_path / "run", tmp_path / "cache", stop=0.3)
