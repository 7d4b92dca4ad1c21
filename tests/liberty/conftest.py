import json
from pathlib import Path

import pytest

from rageflop import kit
from rageflop.liberty.header import read_header

CASES = Path(__file__).resolve().parents[1] / "cases" / "liberty"


@pytest.fixture(scope="module")
def kit_header():
    return read_header(kit.tt_liberty())


@pytest.fixture
def flop():
    return json.loads((CASES / "dfxtp_1.json").read_text())


@pytest.fixture
def latch():
    return json.loads((CASES / "dlxtp_1.json").read_text())
