"""The mapped shift register and the timing reports of the path cases."""
import json
from pathlib import Path

from rageflop.paths.design import design
from rageflop.paths.mapping import parse_json

CASES = Path(__file__).resolve().parents[1] / "cases" / "paths"
SDC = design("shift4").sdc
CELL = "sky130_fd_sc_hd__dfxtp_1"


def report(name):
    return (CASES / name).read_text()


def mapped(text=None):
    return parse_json(text or report("shift4_mapped.json"), "shift4")


def edited(change):
    """The mapped shift register's JSON with one change applied to its module."""
    data = json.loads(report("shift4_mapped.json"))
    change(data["modules"]["shift4"])
    return json.dumps(data)
