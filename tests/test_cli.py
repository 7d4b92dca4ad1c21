import subprocess
import sys
from pathlib import Path

import pytest

from rageflop import cells, cli
from rageflop.ageing import corners

ROOT = Path(__file__).resolve().parent.parent


def one_error_line(capsys, *words):
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert "Traceback" not in captured.err
    for word in words:
        assert word in lines[0]
    return lines[0]


@pytest.fixture
def build(job):
    """A build folder with the netlists of dfxtp_1 at the fresh corner."""
    return job.build


# known errors: one line and exit status 1

def test_unknown_cell(capsys):
    assert cli.main(["groups", "nokit_1"]) == 1
    line = one_error_line(capsys, "nokit_1", "not in the catalogue")
    assert line.startswith("rageflop groups nokit_1: ")


def test_unknown_corner(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "netlist", "dfxtp_1", "nokit"]) == 1
    one_error_line(capsys, "corner nokit is not defined")


def test_unknown_group(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "table", "dfxtp_1", corners.FRESH, "nokit"]) == 1
    one_error_line(capsys, "no table group nokit", "setup_D")


def test_missing_kit_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["--build", str(tmp_path), "table", "dfxtp_1", corners.FRESH, "delay"]) == 1
    one_error_line(capsys, "shipped tt Liberty", "is missing")


def test_missing_seed(build, capsys):
    seed = build / "nokit.json"
    assert cli.main(["--build", str(build), "table", "dfxtp_1", "tt_025C_1v80_dc", "delay", "--seed", str(seed)]) == 1
    one_error_line(capsys, str(seed), "is missing")


def test_failed_ngspice_run(build, capsys, monkeypatch):
    # false stands in for a launcher and exits 1, while the last word keeps the version lookup working
    monkeypatch.setenv("NGSPICE", "false ngspice")
    assert cli.main(["--build", str(build), "table", "dfxtp_1", corners.FRESH, "leakage"]) == 1
    one_error_line(capsys, "leakage.sp: ngspice exited with 1")
    assert not (build / "tables").exists()


def test_missing_table(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "liberty", "dfxtp_1", corners.FRESH]) == 1
    one_error_line(capsys, "delay.json is missing")


def test_liberty_error(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) {\n  cell (x) {\n")
    assert cli.main(["merge", str(tmp_path / "merged.lib"), str(garbled)]) == 1
    one_error_line(capsys, "garbled.lib")
    assert not (tmp_path / "merged.lib").exists()


def test_debug_keeps_the_traceback():
    with pytest.raises(cells.CatalogueError, match="nokit_1"):
        cli.main(["--debug", "groups", "nokit_1"])


def test_other_errors_keep_the_traceback(monkeypatch):
    def broken(arguments):
        raise ZeroDivisionError("a fault of our own code")
    monkeypatch.setattr(cli, "command_groups", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["groups", "dfxtp_1"])


def test_exit_status_of_the_program():
    result = subprocess.run([sys.executable, "-m", "rageflop.cli", "groups", "nokit_1"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1 and "nokit_1" in result.stderr


# help and the group listing

def test_help_lists_cells_corners_groups_and_steps(capsys):
    with pytest.raises(SystemExit) as exit:
        cli.main(["--help"])
    assert exit.value.code == 0
    text = capsys.readouterr().out
    for name in [*cells.CATALOGUE, *corners.CORNERS, "delay", "setup_D", "hold_D", "width_CLK", "recovery_RESET_B",
                 "leakage"]:
        assert name in text
    steps = [text.index(f"{number}. {step}") for number, step in
             enumerate(["extraction", "netlists", "tables", "liberty", "merge"], 1)]
    assert steps == sorted(steps)
    assert "signoff extract" in text


def test_groups_need_no_third_party_package():
    # -S leaves out site-packages, where numpy, jinja2 and liberty-parser are installed
    probe = subprocess.run([sys.executable, "-S", "-c", "import jinja2"], capture_output=True)
    assert probe.returncode != 0
    result = subprocess.run([sys.executable, "-S", "-m", "rageflop.cli", "groups", "dfxtp_1"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["delay", "setup_D", "hold_D", "width_CLK", "leakage"]


# progress of a table job

@pytest.mark.ngspice
def test_table_job_reports_progress_with_its_prefix(build):
    command = [sys.executable, "-m", "rageflop.cli", "--build", str(build), "table", "dfxtp_1", corners.FRESH,
               "leakage"]
    first = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert first.returncode == 0, first.stderr
    lines = first.stderr.splitlines()
    assert lines[0].startswith(f"dfxtp_1 {corners.FRESH} leakage: leakage: 1 of 8 points done, ")
    assert lines[0].endswith(" s")
    assert lines[-1].startswith(f"dfxtp_1 {corners.FRESH} leakage: leakage: 8 of 8 points done, ")
    assert len(lines) == 8
    assert (build / "tables" / corners.FRESH / "sky130_fd_sc_hd__dfxtp_1" / "leakage.json").is_file()

    second = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert second.returncode == 0, second.stderr
    assert second.stderr.splitlines() == [
        f"dfxtp_1 {corners.FRESH} leakage: leakage: 8 points from the cache "
        f"({next((build / 'cache').glob('*.json')).name})"]
