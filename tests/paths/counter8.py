"""The mapped counter and its timing report, as the path check wrote them."""
import json
from pathlib import Path

from rageflop.paths.design import design
from rageflop.paths.mapping import parse_json
from rageflop.paths.sta import parse_report

CASES = Path(__file__).resolve().parents[1] / "cases" / "paths"
SDC = design("counter8").sdc
CORNER = "tt_025C_1v80"
CELLS = ["dfrtp_4", "dlclkp_2", "inv_1", "buf_1", "nand2_1", "nor2_1", "xor2_1", "xnor2_1"]


def case(name):
    return (CASES / name).read_text()


def mapped(text=None):
    return parse_json(text or case("counter8_mapped.json"), "counter8")


def edited(change):
    """The mapped counter's JSON with one change applied to its module."""
    data = json.loads(case("counter8_mapped.json"))
    change(data["modules"]["counter8"])
    return json.dumps(data)


def paths(text=None):
    return parse_report(text or case("counter8_sta.txt"))


def path_to(capture_pin, text=None):
    return next(path for path in paths(text) if path.capture_pin == capture_pin)


def path_block(capture_pin):
    """The report's section of the path to one capture pin, alone."""
    blocks = case("counter8_sta.txt").split("\n\n\n")
    endpoint = capture_pin.split("/")[0]
    found = [block for block in blocks if f"Endpoint: {endpoint} " in block]
    assert len(found) == 1
    return found[0].strip("\n") + "\n"


def written_sdc(folder, text):
    path = folder / "counter8.sdc"
    path.write_text(text)
    return path
