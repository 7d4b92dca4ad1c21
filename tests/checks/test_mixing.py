import json
import re
import shutil
from pathlib import Path

import pytest

from rageflop import kit
from rageflop.ageing import corners
from rageflop.checks import mixing, pending
from rageflop.checks.mixing import (MixError, link_problems, parse_report, pending_key, run_sta, timing_problems,
                                    warning_problems)
from rageflop.liberty.writer import library_name
from rageflop.paths.design import design

TESTS = Path(__file__).resolve().parents[1]
ROOT = TESTS.parent
CASES = TESTS / "cases" / "mixing"
SAMPLES = ROOT / "doc" / "samples"
SHIFT4 = CASES / "shift4_mapped.v"
SDC = design("shift4").sdc
PENDING = ROOT / "signoff" / "pending"
KIT = "sky130_fd_sc_hd__tt_025C_1v80"
DC = "rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc"
CORNER = "tt_025C_1v80_dc"
WIDTH_ROW = "plan:arc:dfxtp_1/CLK/min_pulse_width"
WIDTH_WARNING = (f"Warning 1111: cell {KIT}/sky130_fd_sc_hd__dfxtp_1 CLK -> CLK timing group width not found "
                 f"in cell {DC}/sky130_fd_sc_hd__dfxtp_1.")


def case(name):
    return (CASES / name).read_text()


def sample(tmp_path, corner, library=None):
    """A copy of the committed sample doc/samples/CORNER.lib, its library named as the writer names it now."""
    text = (SAMPLES / f"{corner}.lib").read_text()
    text, count = re.subn(r'^library \("[^"]+"\)', f'library ("{library or library_name(corners.corner(corner))}")', text,
                          count=1, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "lib" / f"{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def check(library, mapped=SHIFT4, pending_path=PENDING, folder=None):
    return mixing.check_mix(library, mapped, "shift4", SDC, pending_path, folder or library.parent / "run", CORNER)


# report of sta/mix.tcl

def test_report_is_read():
    report = parse_report(case("mixed.txt"))
    assert [name for name, _ in report.libraries] == [KIT, DC]
    assert [instance.name for instance in report.registers()] == ["_0_", "_1_", "_2_", "_3_"]
    first = report.instances["_0_"]
    assert (first.library, first.cell, first.file) == (DC, "sky130_fd_sc_hd__dfxtp_1", "build/lib/tt_025C_1v80_dc.lib")
    assert report.arcs_of("_0_")[("CLK", "Q", "Reg_Clk_to_Q")] == (0.335962, 0.345913, 0.335962, 0.345913)
    assert report.arcs_of("_1_")[("CLK", "D", "hold")][1] == -0.017249
    assert report.warnings == [WIDTH_WARNING, WIDTH_WARNING]


@pytest.mark.parametrize("old, new, message", [
    ("arc _0_ CLK D setup", "arc _0_ CLK D  setup extra", "unparsed line"),
    ("0.091468", "0.09x468", "'0.09x468' is not a number"),
    ("instance _0_ 1", "instance _0_ yes", "unparsed line"),
    ("rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc/sky130_fd_sc_hd__dfxtp_1 build/lib/tt_025C_1v80_dc.lib\ninstance _1_",
     "sky130_fd_sc_hd__dfxtp_1 build/lib/tt_025C_1v80_dc.lib\ninstance _1_", "is not LIBRARY/CELL"),
    ("instance _1_ 1", "instance _0_ 1", "instance _0_ is listed twice"),
    ("arc _3_ CLK D setup", "arc _3_ CLK D hold", "arc _3_ CLK D hold is listed twice"),
    ("arc _3_", "arc _4_", "arcs of instance _4_, which is not listed"),
    ("end\n", "", "no end line"),
    ("end\n", "end\nError 2204: after the end\n", "line after the end line"),
    ("end\n", "\nend\n", "unparsed line ''"),
])
def test_garbled_report_fails(old, new, message):
    text = case("mixed.txt")
    assert old in text
    with pytest.raises(MixError, match=message):
        parse_report(text.replace(old, new, 1))


# warnings of parts not built yet

def test_width_warning_stands_for_its_pending_row():
    assert pending_key(WIDTH_WARNING, KIT, DC, CORNER) == WIDTH_ROW
    other = WIDTH_WARNING.replace("dfxtp_1", "dfrtp_4")
    assert pending_key(other, KIT, DC, CORNER) == "plan:arc:dfrtp_4/CLK/min_pulse_width"


def test_width_warning_with_the_libraries_swapped_is_no_pending_part():
    # Here ours would hold a pulse-width arc that the kit lacks, which no pending row covers.
    swapped = WIDTH_WARNING.replace(KIT, "FIRST").replace(DC, KIT).replace("FIRST", DC)
    assert pending_key(swapped, KIT, DC, CORNER) is None
    assert pending_key(WIDTH_WARNING, DC, KIT, CORNER) is None


def test_width_warning_passes_while_its_row_is_listed():
    problems, passed = warning_problems([WIDTH_WARNING, WIDTH_WARNING], KIT, DC, {WIDTH_ROW}, "mixed run", CORNER)
    assert problems == [] and passed == {WIDTH_ROW: 2}


def test_width_warning_fails_without_its_row():
    problems, passed = warning_problems([WIDTH_WARNING], KIT, DC, {"plan:cell:dfrtp_4"}, "mixed run", CORNER)
    assert passed == {}
    assert problems == [f"mixed run: '{WIDTH_WARNING}' stands for the pending row {WIDTH_ROW}, which is not listed"]


def test_other_warning_fails():
    warning = "Warning 1140: build/lib/tt_025C_1v80.lib line 2, library sky130_fd_sc_hd__tt_025C_1v80 already exists."
    problems, _ = warning_problems([WIDTH_WARNING, warning], KIT, DC, {WIDTH_ROW}, "mixed run", CORNER)
    assert problems == [f"mixed run: OpenSTA printed '{warning}'"]


# a constraint group left out of one corner's library
LEFT_OUT = (f"Warning 1111: cell {KIT}/sky130_fd_sc_hd__sdfxtp_1 CLK -> SCE timing group setup not found in cell "
            f"{DC}/sky130_fd_sc_hd__sdfxtp_1.")
LEFT_OUT_ROW = f"plan:arc:sdfxtp_1/SCE/setup_rising/{CORNER}"


def test_left_out_constraint_stands_for_its_corner_row():
    assert pending_key(LEFT_OUT, KIT, DC, CORNER) == LEFT_OUT_ROW
    assert pending_key(LEFT_OUT.replace(" setup ", " hold "), KIT, DC, "tt_025C_1v80_sp") == \
        "plan:arc:sdfxtp_1/SCE/hold_rising/tt_025C_1v80_sp"
    problems, passed = warning_problems([LEFT_OUT], KIT, DC, {LEFT_OUT_ROW}, "mixed run", CORNER)
    assert problems == [] and passed == {LEFT_OUT_ROW: 1}


@pytest.mark.parametrize("warning", [
    LEFT_OUT.replace("sdfxtp_1", "nokit_1"),
    LEFT_OUT.replace("CLK -> SCE", "CLK -> Q"),
    LEFT_OUT.replace(" setup ", " recovery "),
    LEFT_OUT.replace(KIT, "FIRST").replace(DC, KIT).replace("FIRST", DC),
])
def test_left_out_warning_of_no_catalogue_constraint_is_no_pending_part(warning):
    assert pending_key(warning, KIT, DC, CORNER) is None
    problems, _ = warning_problems([warning], KIT, DC, {LEFT_OUT_ROW}, "mixed run", CORNER)
    assert problems == [f"mixed run: OpenSTA printed '{warning}'"]


def test_left_out_warning_fails_at_a_corner_without_its_row():
    problems, passed = warning_problems([LEFT_OUT], KIT, DC, {LEFT_OUT_ROW}, "mixed run", "tt_025C_1v80_sp")
    assert passed == {}
    assert "plan:arc:sdfxtp_1/SCE/setup_rising/tt_025C_1v80_sp, which is not listed" in problems[0]


def test_row_of_a_width_warning_reads_as_a_pending_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{pending_key(WIDTH_WARNING, KIT, DC, CORNER)}   not built yet: pulse-width search on CLK\n")
    assert [row.key for row in pending.read(path)] == [WIDTH_ROW]


# links

OWN_FILE = "build/lib/tt_025C_1v80_dc.lib"
KIT_FILE = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OWN_CELLS = {"sky130_fd_sc_hd__dfxtp_1"}


def test_flops_linked_to_ours_pass():
    assert link_problems(parse_report(case("mixed.txt")), KIT_FILE, OWN_FILE, OWN_CELLS) == []


def test_flop_linked_to_the_kit_fails():
    text = case("mixed.txt").replace(f"instance _2_ 1 {DC}/sky130_fd_sc_hd__dfxtp_1 {OWN_FILE}",
                                     f"instance _2_ 1 {KIT}/sky130_fd_sc_hd__dfxtp_1 {KIT_FILE}")
    problems = link_problems(parse_report(text), KIT_FILE, OWN_FILE, OWN_CELLS)
    assert problems == [f"mixed run: flop _2_ is linked to {KIT}/sky130_fd_sc_hd__dfxtp_1 in {KIT_FILE}, "
                        "though ours holds sky130_fd_sc_hd__dfxtp_1"]


def test_logic_from_the_kit_passes_and_a_design_without_flops_fails():
    text = case("mixed.txt").replace(f"instance _2_ 1 {DC}/sky130_fd_sc_hd__dfxtp_1 {OWN_FILE}",
                                     f"instance _2_ 0 {KIT}/sky130_fd_sc_hd__buf_1 {KIT_FILE}")
    assert link_problems(parse_report(text), KIT_FILE, OWN_FILE, OWN_CELLS) == []
    no_flops = "\n".join(line for line in text.splitlines()
                         if not line.startswith(("instance _0_", "instance _1_", "instance _3_", "arc"))) + "\n"
    assert link_problems(parse_report(no_flops), KIT_FILE, OWN_FILE, OWN_CELLS) == ["mixed run: the design has no flop"]


# timing source

def test_timing_from_ours_passes():
    reports = [parse_report(case(name)) for name in ("mixed.txt", "own.txt", "kit.txt")]
    assert timing_problems(*reports) == []


def test_timing_from_the_kit_fails():
    # ours_first.txt: ours read before the kit, so OpenSTA links to ours but times with the kit's tables
    reports = [parse_report(case(name)) for name in ("ours_first.txt", "own.txt", "kit.txt")]
    problems = timing_problems(*reports)
    assert len(problems) == 12
    assert problems[0] == ("flop _0_ arc CLK D hold is timed at -0.014671/-0.022366/-0.014671/-0.022366 ns "
                           "(the kit's values), ours alone gives -0.006683/-0.006160/-0.006683/-0.006160 ns")


@pytest.mark.parametrize("changed", ["mixed", "own"])
def test_one_value_off_fails_in_either_run(changed):
    texts = {name: case(f"{name}.txt") for name in ("mixed", "own", "kit")}
    old = "arc _3_ CLK Q Reg_Clk_to_Q 0.363505"
    texts[changed] = texts[changed].replace(old, old.replace("0.363505", "0.363506"))
    problems = timing_problems(*(parse_report(texts[name]) for name in ("mixed", "own", "kit")))
    assert len(problems) == 1 and problems[0].startswith("flop _3_ arc CLK Q Reg_Clk_to_Q is timed at")


def test_other_arcs_than_ours_fail():
    mixed = case("mixed.txt").replace("arc _1_ CLK D hold", "arc _1_ CLK D removal")
    problems = timing_problems(*(parse_report(text) for text in (mixed, case("own.txt"), case("kit.txt"))))
    assert problems == ["flop _1_ has other arcs than with ours alone "
                        "(only mixed: CLK D removal; only ours: CLK D hold)"]


def test_ours_equal_to_the_kit_is_undecided():
    own = case("own.txt")
    problems = timing_problems(parse_report(own), parse_report(own), parse_report(own))
    assert len(problems) == 4
    assert problems[0] == ("flop _0_: ours and the kit's library give the same values on every common arc, "
                           "so the timing source is undecided")


def with_gate(text, values):
    """A report with an xor2_1 after the flops, and its two arcs from B, one of each sense."""
    head, end = text.rsplit("end\n", 1)
    assert end == ""
    library, file = ("rageflop_sky130_fd_sc_hd__tt_025C_1v80_dc", OWN_FILE)
    return (head + f"instance _4_ 0 {library}/sky130_fd_sc_hd__xor2_1 {file}\n"
            f"arc _4_ B X combinational_positive_unate {values[0]}\n"
            f"arc _4_ B X combinational_negative_unate {values[1]}\nend\n")


def test_logic_is_timed_from_ours_too():
    own_gate = ("0.110000 0.070000 0.110000 0.070000", "0.140000 0.130000 0.140000 0.130000")
    kit_gate = ("0.101000 0.061000 0.101000 0.061000", "0.131000 0.121000 0.131000 0.121000")
    mixed, own, kit_alone = (with_gate(case(name), values) for name, values in
                             (("mixed.txt", own_gate), ("own.txt", own_gate), ("kit.txt", kit_gate)))
    report = parse_report(mixed)
    assert report.arcs_of("_4_")[("B", "X", "combinational_negative_unate")][0] == 0.14
    assert [instance.name for instance in report.registers()] == ["_0_", "_1_", "_2_", "_3_"]
    assert timing_problems(parse_report(mixed), parse_report(own), parse_report(kit_alone)) == []

    # the negative-unate arc timed with the kit's values
    mixed = with_gate(case("mixed.txt"), (own_gate[0], kit_gate[1]))
    problems = timing_problems(parse_report(mixed), parse_report(own), parse_report(kit_alone))
    assert problems == ["instance _4_ arc B X combinational_negative_unate is timed at "
                        "0.131000/0.121000/0.131000/0.121000 ns (the kit's values), ours alone gives "
                        "0.140000/0.130000/0.140000/0.130000 ns"]

    # ours equal to the kit's on both arcs decides nothing
    kit_alone = with_gate(case("kit.txt"), own_gate)
    problems = timing_problems(parse_report(with_gate(case("mixed.txt"), own_gate)), parse_report(own),
                               parse_report(kit_alone))
    assert problems == ["instance _4_: ours and the kit's library give the same values on every common arc, "
                        "so the timing source is undecided"]


# whole runs on the committed samples and the mapped shift register of the cases

@pytest.mark.parametrize("corner", sorted(path.stem for path in SAMPLES.glob("*.lib")))
def test_clean_run_passes(tmp_path, corner):
    library = sample(tmp_path, corner)
    data = check(library)
    assert data["problems"] == [] and data["verdict"] == "pass"
    assert data["library"] == library_name(corners.corner(corner))
    assert [flop["lib_cell"] for flop in data["flops"]] == [f"{data['library']}/sky130_fd_sc_hd__dfxtp_1"] * 4
    assert {flop["file"] for flop in data["flops"]} == {str(library.resolve())}
    assert data["timing"] == "ours"
    assert data["pending_warnings"] == {}


def without_pulse_width(path):
    """The library with the CLK pulse-width group of its flop cut out, as before that arc was built."""
    text = path.read_text()
    start = text.index('timing_type : "min_pulse_width"')
    start = text.rindex("timing () {", 0, start)
    depth, end = 0, start
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0 and text[end] == "}":
            break
    path.write_text(text[:start] + text[end + 1:])
    assert 'timing_type : "min_pulse_width"' not in path.read_text()
    return path


def test_missing_pulse_width_passes_only_while_its_row_is_listed(tmp_path):
    library = without_pulse_width(sample(tmp_path, "tt_025C_1v80_dc"))
    data = check(library)
    assert data["verdict"] == "fail"
    assert len(data["problems"]) == 2
    assert data["problems"][0].endswith(f"stands for the pending row {WIDTH_ROW}, which is not listed")

    listed = tmp_path / "pending"
    listed.write_text(PENDING.read_text() + f"{WIDTH_ROW}   not built yet: pulse-width search on CLK\n")
    data = check(library, pending_path=listed, folder=tmp_path / "listed")
    assert data["verdict"] == "pass" and data["pending_warnings"] == {WIDTH_ROW: 2}


def test_kit_library_name_on_ours_fails(tmp_path):
    with pytest.raises(MixError, match=f"Warning 1140: .* library {KIT} already exists"):
        check(sample(tmp_path, "tt_025C_1v80", library=KIT))


def test_flop_only_the_kit_holds_fails(tmp_path):
    data = check(sample(tmp_path, "tt_025C_1v80_dc"), mapped=CASES / "kit_flop.v")
    assert data["verdict"] == "fail"
    assert data["problems"] == [f"mixed run: flop _1_ is linked to {KIT}/sky130_fd_sc_hd__dfxtp_2 in "
                                f"{kit.tt_liberty().resolve()}, and ours holds no sky130_fd_sc_hd__dfxtp_2"]
    assert data["timing"].startswith("not compared")


def test_ours_read_before_the_kit_is_timed_from_the_kit(tmp_path):
    library = sample(tmp_path, "tt_025C_1v80_dc")
    run = [SHIFT4, "shift4", SDC]
    mixed = run_sta([library, kit.tt_liberty()], DC, *run, tmp_path / "first.log")
    assert {instance.library for instance in mixed.instances.values()} == {DC}
    own = run_sta([library], DC, *run, tmp_path / "own.log")
    kit_alone = run_sta([kit.tt_liberty()], DC, *run, tmp_path / "kit.log")
    problems = timing_problems(mixed, own, kit_alone)
    # four flops, each with its clock-to-Q, setup, hold and pulse-width arcs
    assert len(problems) == 16 and all("(the kit's values)" in problem for problem in problems)


def test_missing_library_fails(tmp_path):
    with pytest.raises(MixError, match="absent.lib is missing"):
        check(tmp_path / "absent.lib")


def test_missing_mapped_netlist_fails(tmp_path):
    with pytest.raises(MixError, match="mapped netlist .*absent.v is missing"):
        check(sample(tmp_path, "tt_025C_1v80_dc"), mapped=tmp_path / "absent.v")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="absent is missing"):
        check(sample(tmp_path, "tt_025C_1v80_dc"), pending_path=tmp_path / "absent")


def test_missing_tool_fails(tmp_path, monkeypatch):
    library = sample(tmp_path, "tt_025C_1v80_dc")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(MixError, match="sta is not on PATH"):
        check(library)


def test_stopped_script_fails(tmp_path, monkeypatch):
    script = tmp_path / "mix.tcl"
    text = mixing.TCL.read_text()
    assert 'puts "end"' in text
    script.write_text("# Deliberate test bug: this copy exits before it prints its end line.\n"
                      + text.replace('puts "end"', "exit 0"))
    monkeypatch.setattr(mixing, "TCL", script)
    with pytest.raises(MixError, match="no end line"):
        check(sample(tmp_path, "tt_025C_1v80_dc"))


def test_command_line(tmp_path, capsys):
    build = tmp_path / "build"
    corner = "tt_025C_1v80_dc"
    sample(build, corner)
    folder = design("shift4").build(build, corner)
    folder.mkdir(parents=True)
    shutil.copy(SHIFT4, folder / "mapped.v")
    assert mixing.main([corner, "--design", "shift4", "--build", str(build)]) == 0
    assert capsys.readouterr().out.startswith(f"pass mix shift4 at {corner}: 4 flops and 0 other instances "
                                              f"linked to {DC}")
    data = json.loads((build / "checks" / f"mix.shift4.{corner}.json").read_text())
    assert data["verdict"] == "pass" and data["corner"] == corner

    (folder / "mapped.v").write_text((CASES / "kit_flop.v").read_text())
    assert mixing.main([corner, "--design", "shift4", "--build", str(build)]) == 1
    assert "flop _1_ is linked to" in capsys.readouterr().err
