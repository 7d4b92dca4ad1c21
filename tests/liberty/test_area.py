import math
import re

import pytest

from rageflop import kit
from rageflop.liberty.area import cell_area, kit_lef
from rageflop.liberty.header import LibertyError

DFF = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"


def _lef_size(cell):
    text = kit_lef().read_text()
    block = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", text, re.MULTILINE | re.DOTALL).group(1)
    width, height = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, re.MULTILINE).groups()
    return float(width), float(height)


def test_cell_area():
    width, height = _lef_size(DFF)
    assert cell_area(DFF) == pytest.approx(width * height, rel=1e-12)
    assert cell_area("dfxtp_1") == cell_area(DFF)


def test_cell_area_differs_between_cells():
    assert cell_area(LATCH) == pytest.approx(math.prod(_lef_size(LATCH)), rel=1e-12)
    assert cell_area(LATCH) != cell_area(DFF)


def _fake_kit(tmp_path, monkeypatch, lef_text):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    if lef_text is not None:
        lef = tmp_path / "sky130A" / "libs.ref" / kit.LIBRARY / "lef" / f"{kit.LIBRARY}.lef"
        lef.parent.mkdir(parents=True)
        lef.write_text(lef_text)


def test_missing_lef(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, None)
    with pytest.raises(kit.KitError, match="kit LEF .* is missing"):
        cell_area(DFF)


def test_macro_without_size(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, f"MACRO {DFF}\n  CLASS CORE ;\nEND {DFF}\n")
    with pytest.raises(LibertyError, match=f"macro {DFF} in .* has no SIZE"):
        cell_area(DFF)


@pytest.mark.parametrize("size_line", ["SIZE 7.360 2.720 ;", "SIZE wide BY 2.720 ;"])
def test_garbled_size(tmp_path, monkeypatch, size_line):
    _fake_kit(tmp_path, monkeypatch, f"MACRO {DFF}\n  {size_line}\nEND {DFF}\n")
    with pytest.raises(LibertyError, match=f"macro {DFF} has a garbled SIZE line"):
        cell_area(DFF)


def test_cell_not_in_kit():
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__nokit is not a macro"):
        cell_area("nokit")
