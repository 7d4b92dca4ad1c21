import logging
import math
from pathlib import Path

import pytest

from rageflop.spice import ngspice
from rageflop.spice.ngspice import NgspiceError, cache_key, parse_output, reached_files

RC_DECK = """* rc step
v1 in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 5n
meas tran t_half when v(out)=0.5 rise=1
let delay = t_half - 1.05e-9
echo "rc.delay = $&delay"
echo "rc.resistance = 1000"
quit
.endc
.end
"""

FAILING_DECK = RC_DECK.replace("v(out)=0.5", "v(out)=5")


@pytest.fixture(autouse=True)
def fresh_version():
    ngspice.version.cache_clear()
    yield
    ngspice.version.cache_clear()


# parse_output

def test_values_are_read():
    text = "Circuit: * rc step\n\nrc.delay = 6.93567E-10\nrc.count = 3\n"
    assert parse_output(text, "rc.sp", ["rc.delay"]) == {"rc.delay": 6.93567e-10, "rc.count": 3.0}


def test_error_line_names_the_deck():
    text = "rc.delay = 1e-9\nError: measure  bad  when(WHEN) : out of interval\n"
    with pytest.raises(NgspiceError, match=r"rc\.sp.*out of interval"):
        parse_output(text, "rc.sp")


def test_failed_measure_raises():
    text = " meas tran bad when v(out)=5 rise=1 failed!\nrc.delay = 1e-9\n"
    with pytest.raises(NgspiceError, match=r"rc\.sp.*failed!"):
        parse_output(text, "rc.sp")


def test_missing_value_raises():
    with pytest.raises(NgspiceError, match=r"rc\.sp: no value for rc\.slew"):
        parse_output("rc.delay = 1e-9\n", "rc.sp", ["rc.delay", "rc.slew"])


def test_value_printed_twice_raises():
    with pytest.raises(NgspiceError, match=r"rc\.delay printed twice"):
        parse_output("rc.delay = 1e-9\nrc.delay = 2e-9\n", "rc.sp")


def test_non_numeric_value_raises():
    with pytest.raises(NgspiceError, match=r"rc\.delay is 'fast', not a number"):
        parse_output("rc.delay = fast\n", "rc.sp")


@pytest.mark.parametrize("token", ["nan", "-nan"])
def test_nan_raises(token):
    with pytest.raises(NgspiceError, match=r"rc\.delay is .*not a finite number"):
        parse_output(f"rc.delay = {token}\n", "rc.sp")


def test_infinite_value_raises():
    with pytest.raises(NgspiceError):
        parse_output("rc.delay = inf\n", "rc.sp")


def test_meas_echo_is_ignored():
    # ngspice pads measure names, so its own echo has two or more spaces around '='
    text = ("t_half              =  1.743567e-09\n"
            "a_nineteen_chars_xy =  1.7e-09\n"
            "a_rather_long_measurement_name=  1.743567e-09\n"
            "rc.delay = 6.93567E-10\n")
    assert parse_output(text, "rc.sp") == {"rc.delay": 6.93567e-10}


# include chain

def write_tree(root):
    (root / "sub").mkdir()
    (root / "a.sp").write_text('.include "sub/b.sp"\n')
    (root / "sub" / "b.sp").write_text(".include c.sp\n")
    (root / "sub" / "c.sp").write_text("r1 1 0 1k\n")
    (root / "tt.sp").write_text("r2 1 0 2k\n")
    (root / "ff.sp").write_text("r3 1 0 3k\n")
    (root / "models.lib").write_text(
        ".lib tt\n.include tt.sp\n.endl tt\n"
        ".lib ff\n.include ff.sp\n.endl ff\n"
        ".lib ss\n.include nowhere.sp\n.endl ss\n")
    return '* top\n.include "a.sp"\n.lib "models.lib" tt\n'


def test_reached_files_follow_includes_and_one_section(tmp_path):
    deck = write_tree(tmp_path)
    reached = reached_files(deck, tmp_path)
    names = {(Path(path).relative_to(tmp_path.resolve()).as_posix(), section) for path, section in reached}
    assert names == {("a.sp", None), ("sub/b.sp", None), ("sub/c.sp", None), ("models.lib", "tt"), ("tt.sp", None)}


def test_missing_include_raises(tmp_path):
    write_tree(tmp_path)
    with pytest.raises(NgspiceError, match="nowhere.sp is missing"):
        reached_files('.lib "models.lib" ss\n', tmp_path)


def test_missing_section_raises(tmp_path):
    write_tree(tmp_path)
    with pytest.raises(NgspiceError, match="section 'sf' not found"):
        reached_files('.lib "models.lib" sf\n', tmp_path)


# cache key

def test_cache_key_follows_deck_and_included_files(tmp_path):
    deck = write_tree(tmp_path)
    first = cache_key(deck, tmp_path)
    assert cache_key(deck, tmp_path) == first

    (tmp_path / "sub" / "b.sp").write_text(".include c.sp\n* second\n")
    second = cache_key(deck, tmp_path)
    assert second != first

    (tmp_path / "sub" / "c.sp").write_text("r1 1 0 1.5k\n")
    third = cache_key(deck, tmp_path)
    assert third not in (first, second)

    assert cache_key(deck + "* note\n", tmp_path) != third
    assert cache_key(deck, tmp_path) == third


def test_cache_key_ignores_other_sections(tmp_path):
    deck = write_tree(tmp_path)
    first = cache_key(deck, tmp_path)
    (tmp_path / "ff.sp").write_text("r3 1 0 4k\n")
    assert cache_key(deck, tmp_path) == first


# runs

@pytest.mark.ngspice
def test_run_and_cache(tmp_path, monkeypatch):
    run_dir, cache_dir = tmp_path / "run", tmp_path / "cache"
    values = ngspice.run(RC_DECK, "rc", run_dir, cache_dir, ["rc.delay", "rc.resistance"])
    # tau ln 2 after the middle of the input ramp
    assert values["rc.delay"] == pytest.approx(1e-9 * math.log(2), rel=0.01)
    assert values["rc.resistance"] == 1000.0
    assert len(list(cache_dir.glob("*.json"))) == 1

    # The last word still names ngspice, so the spinit and version in the key stay the same,
    # while any attempt to run the deck would fail on the missing launcher.
    monkeypatch.setenv("NGSPICE", "/nonexistent/launcher ngspice")
    assert ngspice.run(RC_DECK, "rc", run_dir, cache_dir, ["rc.delay", "rc.resistance"]) == values


@pytest.mark.ngspice
def test_failing_measure_names_the_deck(tmp_path):
    with pytest.raises(NgspiceError, match=r"rc_bad\.sp") as error:
        ngspice.run(FAILING_DECK, "rc_bad", tmp_path / "run", tmp_path / "cache", ["rc.delay"])
    assert "rc_bad.log" in str(error.value)
    assert not (tmp_path / "cache").exists()


def test_missing_program_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", "nokit_ngspice")
    with pytest.raises(NgspiceError, match="nokit_ngspice is not on PATH"):
        ngspice.run(RC_DECK, "rc", tmp_path / "run", tmp_path / "cache", ["rc.delay"])


def test_cache_key_is_the_same_in_another_checkout(tmp_path):
    decks = {}
    for root in (tmp_path / "first", tmp_path / "second" / "copy"):
        netlist = root / "build" / "netlists" / "template" / "cell.sp"
        netlist.parent.mkdir(parents=True)
        netlist.write_text("r1 in out 1k\n")
        run_dir = root / "build" / "runs" / "cell"
        run_dir.mkdir(parents=True)
        (run_dir / ".spiceinit").write_text("set ngbehavior=hs\n")
        deck = f'* rc\n.include "{netlist}"\n.end\n'
        decks[root] = (deck, run_dir, netlist)
    (first, first_run, _), (second, second_run, second_netlist) = decks.values()
    first_root, second_root = decks
    key = cache_key(first, first_run, root=first_root)
    assert cache_key(second, second_run, root=second_root) == key

    second_netlist.write_text("r1 in out 2k\n")
    assert cache_key(second, second_run, root=second_root) != key
    second_netlist.write_text("r1 in out 1k\n")
    (second_run / ".spiceinit").write_text("set ngbehavior=ps\n")
    assert cache_key(second, second_run, root=second_root) != key


def test_cache_key_keeps_a_path_outside_the_checkout(tmp_path):
    deck = write_tree(tmp_path)
    assert cache_key(deck, tmp_path, root=tmp_path / "checkout") != cache_key(deck.replace(
        '"a.sp"', f'"{tmp_path}/a.sp"'), tmp_path, root=tmp_path / "checkout")


def test_cache_key_keeps_the_section_name(tmp_path):
    deck = write_tree(tmp_path)
    (tmp_path / "ff.sp").write_text("r2 1 0 2k\n")
    assert cache_key(deck, tmp_path) != cache_key(deck.replace(" tt\n", " ff\n"), tmp_path)


# cache entries that cannot serve a deck

def cached(tmp_path, content):
    run_dir, cache_dir = tmp_path / "run", tmp_path / "cache"
    cache_dir.mkdir()
    entry = cache_dir / f"{cache_key(RC_DECK, run_dir)}.json"
    if isinstance(content, bytes):
        entry.write_bytes(content)
    else:
        entry.write_text(content)
    return run_dir, cache_dir, entry


@pytest.mark.parametrize("content, problem", [
    ("{}", "holds no values"),
    ('{"values": {}}', "holds no values"),
    ('{"values": [1e-9]}', "holds no values"),
    ("[]", "holds no values"),
    ('{"values": {"rc.delay": 6.9e-10, "rc.resistance', "is not JSON"),
    (b"\xff\xfe\x00garbled\x9c", "is not UTF-8 text"),
    ('{"values": {"rc.delay": "fast", "rc.resistance": 1000}}', 'gives rc.delay as "fast", not a finite number'),
    ('{"values": {"rc.delay": NaN, "rc.resistance": 1000}}', "gives rc.delay as NaN, not a finite number"),
    ('{"values": {"rc.delay": Infinity, "rc.resistance": 1000}}', "gives rc.delay as Infinity"),
    ('{"values": {"rc.delay": true, "rc.resistance": 1000}}', "gives rc.delay as true"),
    ('{"values": {"rc.delay": null, "rc.resistance": 1000}}', "gives rc.delay as null"),
    ('{"values": {"rc.delay": 6.9e-10}}', "has no value for rc.resistance"),
])
def test_unusable_cache_entry_names_the_file(tmp_path, monkeypatch, content, problem):
    run_dir, cache_dir, entry = cached(tmp_path, content)
    # a deck run would fail on the missing launcher, so only the entry can answer
    monkeypatch.setenv("NGSPICE", "/nonexistent/launcher ngspice")
    with pytest.raises(NgspiceError) as error:
        ngspice.run(RC_DECK, "rc", run_dir, cache_dir, ["rc.delay", "rc.resistance"])
    message = str(error.value)
    assert f"cache entry {entry} of rc " in message
    assert problem in message
    assert message.endswith("delete that file to run the deck again")


def test_whole_cache_entry_is_read(tmp_path, monkeypatch):
    run_dir, cache_dir, _ = cached(tmp_path, '{"deck": "rc.sp", "values": {"rc.delay": 7e-10, "rc.resistance": 1000}}')
    monkeypatch.setenv("NGSPICE", "/nonexistent/launcher ngspice")
    assert ngspice.run(RC_DECK, "rc", run_dir, cache_dir, ["rc.delay"]) == {"rc.delay": 7e-10, "rc.resistance": 1000.0}


# progress

TWO_POINT_DECK = RC_DECK.replace('echo "rc.delay = $&delay"\necho "rc.resistance = 1000"\n',
                                 'echo "p0.delay = $&delay"\ntran 10p 5n\necho "p1.delay = 2e-9"\n')


@pytest.mark.ngspice
def test_each_finished_point_is_reported(tmp_path, caplog):
    caplog.set_level(logging.INFO, logger="rageflop.spice.ngspice")
    run_dir, cache_dir = tmp_path / "run", tmp_path / "cache"
    ngspice.run(TWO_POINT_DECK, "rc", run_dir, cache_dir, ["p0.delay", "p1.delay"])
    messages = [record.getMessage() for record in caplog.records]
    assert [message.rsplit(",", 1)[0] for message in messages] == ["rc: 1 of 2 points done", "rc: 2 of 2 points done"]
    assert (run_dir / "rc.log").read_text().count("delay = ") == 2

    caplog.clear()
    ngspice.run(TWO_POINT_DECK, "rc", run_dir, cache_dir, ["p0.delay", "p1.delay"])
    assert [record.getMessage() for record in caplog.records] == [
        f"rc: 2 points from the cache ({next(cache_dir.glob('*.json')).name})"]


def test_point_is_done_when_all_its_values_are_printed():
    progress = ngspice.Progress("search", ["setup_rise.p0.value", "setup_rise.p0.probes", "power_p1"])
    assert progress.total == 2
    progress.result("setup_rise.p0.value")
    progress.result("setup_rise.p0.value")
    progress.result("p0.unexpected")
    assert progress.done == 0
    progress.result("setup_rise.p0.probes")
    assert progress.done == 1
    progress.result("power_p1")
    assert progress.done == 2


@pytest.mark.ngspice
def test_no_temporary_file_stays_in_the_cache(tmp_path):
    run_dir, cache_dir = tmp_path / "run", tmp_path / "cache"
    ngspice.run(RC_DECK, "rc", run_dir, cache_dir, ["rc.delay"])
    assert [path.suffix for path in cache_dir.iterdir()] == [".json"]
    assert sorted(path.name for path in run_dir.iterdir()) == ["rc.log", "rc.sp"]
