import sys

import pytest

from rageflop.paths.design import PathError
from rageflop.paths.tools import complaints, run_tool


def test_complaints_of_both_tools():
    log = ("1. Executing Verilog-2005 frontend.\n"
           "Warning: Replacing memory \\stages with list of registers.\n"
           "Warning 198: mapped.v line 3, module foo not found.\n"
           "ERROR: Can't open input file.\n"
           "Warnings: 1 unique messages, 1 total\n"
           "   mapped 4 $_DFF_P_ cells\n")
    assert len(complaints(log)) == 4
    assert complaints("End of script.\nunmapped dff/dlatch cell: $_DLATCHSR_PPN_\n") == []


def test_tool_warning_fails(tmp_path):
    command = [sys.executable, "-c", "print('Warning 366: port q not found.')"]
    with pytest.raises(PathError, match="printed 'Warning 366"):
        run_tool(command, {}, tmp_path / "tool.log")
    assert "Warning 366" in (tmp_path / "tool.log").read_text()


def test_tool_exit_fails(tmp_path):
    with pytest.raises(PathError, match="exited with 3"):
        run_tool([sys.executable, "-c", "raise SystemExit(3)"], {}, tmp_path / "tool.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(PathError, match="not on PATH"):
        run_tool(["nokit-sta"], {}, tmp_path / "tool.log")
