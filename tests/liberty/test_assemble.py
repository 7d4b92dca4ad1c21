import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from rageflop.liberty.assemble import AssemblyError, flop_capacitance, flop_power, load_group

CASES = Path(__file__).resolve().parents[1] / "cases" / "assemble"
VDD2 = 1.8 ** 2
LEAKAGE_W = 1e-6


@pytest.fixture
def delay():
    return load_group(CASES, "delay")


def approx(table):
    return pytest.approx(np.array(table), rel=1e-9)


def test_case_values_all_differ(delay):
    values = [abs(value) for point in delay["points"] for value in point["values"].values()]
    assert len(values) == len(set(values)) == 60


def test_output_power(delay):
    output = flop_power(delay, LEAKAGE_W)["output"]
    assert (output["index_1"], output["index_2"]) == ([0.01, 0.5], [0.0005, 0.03])
    assert output["rise_power"] == approx([
        [(2.31e-14 - 6.2e-15 - 0.0005e-12 * VDD2) * 1e12, (1.218e-13 - 6.4e-15 - 0.03e-12 * VDD2) * 1e12],
        [(2.96e-14 - 8.1e-15 - 0.0005e-12 * VDD2) * 1e12, (1.305e-13 - 8.3e-15 - 0.03e-12 * VDD2) * 1e12],
    ])
    assert output["fall_power"] == approx([
        [(1.87e-14 - 6.2e-15) * 1e12, (2.02e-14 - 6.4e-15) * 1e12],
        [(2.41e-14 - 8.1e-15) * 1e12, (2.63e-14 - 8.3e-15) * 1e12],
    ])


def test_input_power(delay):
    power = flop_power(delay, LEAKAGE_W)
    assert power["clock"]["index_1"] == power["data"]["index_1"] == [0.01, 0.5]
    assert power["clock"]["rise_power"] == approx([(6.2e-15 - 1e-6 * 1.23e-9) * 1e12, (8.1e-15 - 1e-6 * 2.05e-9) * 1e12])
    assert power["clock"]["fall_power"] == approx([(5.3e-15 - 1e-6 * 1.23e-9) * 1e12, (7.2e-15 - 1e-6 * 2.05e-9) * 1e12])
    assert power["data"]["rise_power"] == approx([(3.1e-15 - 1e-6 * 4.6e-10) * 1e12, (4.4e-15 - 1e-6 * 1.226e-9) * 1e12])
    assert power["data"]["fall_power"] == approx([(2.7e-15 - 1e-6 * 4.7e-10) * 1e12, (3.9e-15 - 1e-6 * 1.236e-9) * 1e12])


def test_capacitance(delay):
    capacitance = flop_capacitance(delay)
    clock_rise = (2.12e-15 + 2.05e-15 + 1.98e-15) / 3 / 1.8 * 1e12
    assert capacitance["clock"] == approx((clock_rise, 2.03e-15 / 1.8 * 1e12))
    assert capacitance["data"] == approx((1.61e-15 / 1.8 * 1e12, 1.57e-15 / 1.8 * 1e12))


def test_missing_group_raises(tmp_path):
    with pytest.raises(AssemblyError, match="setup_D.json is missing"):
        load_group(tmp_path, "setup_D")


def test_group_with_residual_misses_raises(tmp_path):
    data = json.loads((CASES / "delay.json").read_text())
    data["residual"] = [
        dict(point=[0.255, 0.03], metric="cell_rise", measured=4.1e-10, interpolated=4.0e-10),
        dict(point=[0.01, 0.01525], metric="cell_fall", measured=3.0e-10, interpolated=3.3e-10),
    ]
    (tmp_path / "delay.json").write_text(json.dumps(data))
    with pytest.raises(AssemblyError, match=r"still misses at \[0\.01, 0\.01525\] \(cell_fall\)"):
        load_group(tmp_path, "delay")


def test_case_loads_unchanged(tmp_path):
    shutil.copy(CASES / "delay.json", tmp_path / "delay.json")
    assert load_group(tmp_path, "delay") == json.loads((CASES / "delay.json").read_text())


@pytest.mark.parametrize("content", [b"{\"group\": ", b"\xff\xfe\x00garbled"])
def test_garbled_group_names_the_file(tmp_path, content):
    (tmp_path / "delay.json").write_bytes(content)
    with pytest.raises(AssemblyError, match=r"delay\.json is not a table group"):
        load_group(tmp_path, "delay")
