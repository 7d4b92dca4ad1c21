import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rageflop import cells, kit

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "sky130_fd_sc_hd__"
CELL = f"{PREFIX}dfxtp_1"
FRESH = "tt_025C_1v80"
AGED = "tt_025C_1v80_dc"
SP = "tt_025C_1v80_sp"

pytestmark = pytest.mark.skipif(shutil.which("make") is None, reason="make is not on PATH")


# CI runs these tests under make, whose level, flags and job server a child make would take over
PARENT_MAKE = ("MAKELEVEL", "MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES")


def make(build, *arguments):
    """make in the checkout with its build folder elsewhere, for the library of dfxtp_1 unless the
    arguments name the cells; -t and -n run no recipe."""
    environment = {name: value for name, value in os.environ.items() if name not in PARENT_MAKE}
    cells = [] if any(argument.startswith("CELLS=") for argument in arguments) else [f"CELLS={CELL.removeprefix(PREFIX)}"]
    return subprocess.run(["make", "--no-print-directory", f"B={build}", *cells, *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def touched(build, *arguments):
    """A build folder whose every target make has touched, so that it is up to date."""
    # touch makes no folder
    folders = ["extracted", "netlists/template", "checks"]
    for corner in (FRESH, AGED, SP):
        folders += [f"netlists/{corner}", f"lib/{corner}"]
        folders += [f"designs/{design}/{corner}" for design in ("counter8", "shift4")]
        folders += [f"tables/{corner}/{kit.full_name(name)}" for name in cells.CATALOGUE]
    for folder in folders:
        (build / folder).mkdir(parents=True)
    for goal in ("all", "check-paths"):
        result = make(build, *arguments, "-t", goal)
        assert result.returncode == 0, result.stderr
    assert make(build, *arguments, "-q", "all", "check-paths").returncode == 0
    return build


@pytest.fixture
def built(tmp_path):
    """dfxtp_1 at three corners, up to date."""
    return touched(tmp_path / "build")


COUNTER = (f"CELLS={' '.join(['dfrtp_4', 'dlclkp_2', *cells.PATH_SET])}", f"CORNERS={FRESH} {SP}")


@pytest.fixture
def built_counter(tmp_path):
    """The counter's cells at the fresh and per-device SP corners, up to date."""
    return touched(tmp_path / "build", *COUNTER)


def commands(build, *goals):
    result = make(build, "-n", *goals)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def planned(build, *goals):
    """The planned commands, each without the interpreter, build folder and open-items file of a Python step."""
    steps = [line.split(f"--build {build} ", 1)[-1].strip() for line in commands(build, *goals)]
    return [step.split(" ", 2)[2] if step.startswith("--pending ") else step for step in steps]


# parse-time failures

def test_unknown_cell_stops_make_with_one_line(built):
    cells = built / "make" / "cells"
    before = cells.stat().st_mtime_ns
    result = make(built, "CELLS=nokit_1")
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert "nokit_1 is not in the catalogue" in lines[0] and "Traceback" not in lines[0]
    assert cells.read_text() == "dfxtp_1\n" and cells.stat().st_mtime_ns == before


def test_failed_shell_stops_make(tmp_path):
    result = make(tmp_path / "build", "-n", "PYTHON=nokit_python")
    assert result.returncode != 0
    assert "nokit_python" in result.stderr and result.stdout == ""


# deleted files are remade, with what depends on them

def test_deleted_table_is_remade(built):
    (built / "tables" / FRESH / CELL / "setup_D.json").unlink()
    steps = planned(built)
    seed = f"--seed {built}/tables/{FRESH}/{CELL}/setup_D.json"
    assert sorted(steps) == [f"liberty dfxtp_1 {FRESH}", f"liberty dfxtp_1 {AGED}", f"liberty dfxtp_1 {SP}",
                             f"merge {built}/lib/{FRESH}.lib {built}/lib/{FRESH}/{CELL}.lib",
                             f"merge {built}/lib/{AGED}.lib {built}/lib/{AGED}/{CELL}.lib",
                             f"merge {built}/lib/{SP}.lib {built}/lib/{SP}/{CELL}.lib",
                             f"table dfxtp_1 {FRESH} setup_D",
                             f"table dfxtp_1 {AGED} setup_D {seed}",
                             f"table dfxtp_1 {SP} setup_D {seed}"]
    for corner in (AGED, SP):
        assert steps.index(f"table dfxtp_1 {FRESH} setup_D") < steps.index(f"table dfxtp_1 {corner} setup_D {seed}")


def test_deleted_cell_library_is_remade(built):
    (built / "lib" / AGED / f"{CELL}.lib").unlink()
    assert planned(built) == [f"liberty dfxtp_1 {AGED}", f"merge {built}/lib/{AGED}.lib {built}/lib/{AGED}/{CELL}.lib"]


def test_deleted_extraction_is_remade_with_everything_after_it(built):
    shutil.rmtree(built / "extracted")
    steps = planned(built)
    assert steps[0] == f"signoff extract signoff/rageflop.toml {CELL}"
    assert steps.count("template dfxtp_1") == 1
    for corner in (FRESH, AGED, SP):
        assert f"netlist dfxtp_1 {corner}" in steps
        assert f"liberty dfxtp_1 {corner}" in steps
        for group in ("delay", "setup_D", "hold_D", "width_CLK", "leakage"):
            assert any(step.startswith(f"table dfxtp_1 {corner} {group}") for step in steps)


def test_template_has_one_rule(built):
    (built / "netlists" / "template" / f"{CELL}.sp").unlink()
    steps = planned(built)
    assert steps[0] == "template dfxtp_1"
    assert not [step for step in steps if step.startswith("netlist ")]
    # every group of dfxtp_1 (delay, setup_D, hold_D, width_CLK, leakage) at three corners
    assert len([step for step in steps if step.startswith("table ")]) == 15


def path_steps(build, *arguments):
    return [step.split(f"--build {build} ")[-1] for step in commands(build, *arguments, "check-paths")
            if "rageflop.paths" in step]


def test_deleted_mapped_netlist_is_remade(built):
    (built / "designs" / "shift4" / AGED / "mapped.v").unlink()
    assert path_steps(built) == [f"--design shift4 --stage map {AGED}", f"--design shift4 --stage sta {AGED}",
                                 f"--design shift4 {AGED}", f"--design shift4 --stage change {AGED}"]


def test_deleted_mapped_json_is_remade(built_counter):
    (built_counter / "designs" / "counter8" / FRESH / "mapped.json").unlink()
    steps = path_steps(built_counter, *COUNTER)
    assert steps[0] == f"--design counter8 --stage map {FRESH}"
    assert steps[-2:] == [f"--design counter8 {FRESH}", f"--design counter8 --stage change {SP}"]


def test_deleted_cell_netlist_remakes_the_path_check(built_counter):
    (built_counter / "netlists" / SP / f"{PREFIX}xor2_1.sp").unlink()
    # the netlist remakes the corner's library too, so the counter is mapped and timed again at that corner alone
    assert path_steps(built_counter, *COUNTER) == [
        f"--design counter8 --stage map {SP}", f"--design counter8 --stage sta {SP}", f"--design counter8 {SP}",
        f"--design counter8 --stage change {SP}"]


@pytest.mark.parametrize("arguments, designs", [
    ((), ["counter8", "shift4"]),
    (("CELLS=dfxtp_1 dfrtp_4",), ["shift4"]),
    (COUNTER, ["counter8"]),
])
def test_path_checks_run_every_design_whose_cells_are_built(tmp_path, arguments, designs):
    build = tmp_path / "build"
    for goal in ("check-paths", "check-mix"):
        steps = commands(build, *(arguments or ("CELLS=dfxtp_1 dfrtp_4 dlclkp_2 " + " ".join(cells.PATH_SET),)), goal)
        found = sorted({step.split("--design ")[1].split()[0] for step in steps if "--design " in step})
        assert found == designs


def test_path_check_without_a_design_fails(tmp_path):
    for goal in ("check-paths", "check-mix"):
        result = make(tmp_path / "build", "CELLS=inv_1", goal)
        assert result.returncode != 0
        assert "no design of designs/ maps onto the cells inv_1" in result.stderr


# the own checks

def test_own_checks_take_every_corner_of_the_sample(tmp_path):
    build = tmp_path / "build"
    steps = commands(build, "ci-checks")
    aged_loop = next(step for step in steps if "for job in" in step and " check-aged " in step)
    for corner in (FRESH, SP):
        for group in cells.cell("dfxtp_1").arc_groups():
            if group in ("delay", "leakage"):
                continue
            assert any(step.endswith(f"measure-offgrid dfxtp_1 {corner} {group}") for step in steps)
            assert (f"dfxtp_1/{corner}/{group}" in aged_loop) == (corner != FRESH)
        assert any(step.endswith(f"rageflop.paths --build {build} --design shift4 {corner}") for step in steps)
        assert any(step.endswith(f"rageflop.checks.mixing {corner} --design shift4 --build {build}")
                   for step in steps)
    assert any(step.endswith(f"--design shift4 --stage change {SP}") for step in steps)
    assert not any(AGED in step for step in steps)
    assert not any("counter8" in step for step in steps)


# the cell list

def test_changed_cell_list_remakes_the_merged_libraries(built):
    cells = built / "make" / "cells"
    before = cells.stat().st_mtime_ns
    assert planned(built) == ["make: Nothing to be done for 'all'."]
    assert cells.stat().st_mtime_ns == before

    cells.write_text("nokit_1\n")
    assert planned(built) == [f"merge {built}/lib/{FRESH}.lib {built}/lib/{FRESH}/{CELL}.lib",
                              f"merge {built}/lib/{AGED}.lib {built}/lib/{AGED}/{CELL}.lib",
                              f"merge {built}/lib/{SP}.lib {built}/lib/{SP}/{CELL}.lib"]
    assert cells.read_text() == "dfxtp_1\n"


# packages

def test_every_python_rule_installs_the_packages_first(tmp_path):
    build = tmp_path / "build"
    steps = commands(build, "all", "check-paths")
    install = next(index for index, step in enumerate(steps) if "pip install" in step)
    ours = [index for index, step in enumerate(steps) if "-m rageflop." in step]
    assert ours and min(ours) > install


def test_another_interpreter_installs_again(built):
    python = built / "make" / "python"
    python.write_text("/nokit/bin/python3\n")
    steps = planned(built)
    assert any("pip install" in step for step in steps)
    assert python.read_text() != "/nokit/bin/python3\n"


# The CI sample keeps the catalogue's constraint grids, with no check round; the whole library checks them
def test_ci_sample_runs_no_check_round(tmp_path):
    steps = commands(tmp_path / "build", "ci-sample")
    tables = [step for step in steps if " table dfxtp_1 " in step]
    assert any(f"table dfxtp_1 {FRESH} setup_D" in step and step.endswith("--no-check") for step in tables)
    assert all(AGED not in step for step in tables)
    whole = tmp_path / "whole"
    library = commands(whole, f"{whole}/lib/{FRESH}/{CELL}.lib")
    assert any(f"table dfxtp_1 {FRESH} setup_D" in step for step in library)
    assert not any("--no-check" in step for step in library)


# A library does not wait for a group that signoff/pending leaves out at its corner, and the off-grid
# check of that group still needs the corner's table
def test_a_withheld_group_is_not_a_table_of_its_library(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"plan:arc:dfxtp_1/D/hold_rising/{SP}  unmet, a row of this test\n"
                       f"plan:arc:dfxtp_1/CLK/min_pulse_width/{SP}  unmet, a row of this test\n")
    build = tmp_path / "build"
    aged = planned(build, f"PENDING={pending}", f"{build}/lib/{SP}/{CELL}.lib")
    fresh = planned(build, f"PENDING={pending}", f"{build}/lib/{FRESH}/{CELL}.lib")
    assert not any(f"table dfxtp_1 {SP} hold_D" in step or f"table dfxtp_1 {SP} width_CLK" in step for step in aged)
    assert any(f"table dfxtp_1 {SP} setup_D" in step for step in aged)
    assert any(f"table dfxtp_1 {FRESH} hold_D" in step for step in fresh)
    check = planned(build, f"PENDING={pending}", f"{build}/checks/offgrid.{CELL}.{SP}.hold_D.json")
    assert any(f"table dfxtp_1 {SP} hold_D" in step for step in check)
