"""Threshold shift of every pMOS of a written netlist, swept on the device cut out with its own gate source."""
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import files, kit
from ..ageing import corners
from ..spice import ngspice
from ..spice.decks import render as render_deck
from ..spice.netlist import Device, NetlistError, Subcircuit, gate_net, read_subcircuit, source_name
from . import gate_source

DECK = "vth_netlist"
STATES = ("written", "zero")
SOURCE_LINE = "NAME NODE NODE dc VALUE"
INSTANCE = re.compile(r"^[Xx]\w*$")


class SourceError(RuntimeError):
    pass


@dataclass
class CutDevice:
    """One pMOS of a written netlist, with its gate source and device lines as written and its size."""
    key: str
    instance: str
    source: list
    device: list
    written_v: float
    w: float
    l: float

    @property
    def name(self):
        return self.instance.lower()

    def bench(self):
        """The two lines on the bench's nets, with the body tied to the source."""
        source = [self.source[0], self.source[1], "gate", *self.source[3:]]
        device = [self.device[0], f"drain_{self.name}", self.device[2], "supply", "supply", *self.device[5:]]
        return {
            "key": self.key,
            "name": self.name,
            "drain": f"drain_{self.name}",
            "source": " ".join(source),
            "device": " ".join(device),
            "target": f"{gate_source.CURRENT_PER_SQUARE * self.w / self.l:.9g}",
        }


# cut-out

def _logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw.rstrip()])
    return lines


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise SourceError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise SourceError(f"{where}: '{word}' is not a finite number")
    return value


def _size(words, where):
    params = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise SourceError(f"{where}: parameter '{word}' is not NAME=VALUE")
        params[name.lower()] = value
    sizes = []
    for name in ("w", "l"):
        if name not in params:
            raise SourceError(f"{where}: {words[0]} has no {name}")
        value = _number(params[name], where)
        if value <= 0:
            raise SourceError(f"{where}: {words[0]} has {name}={params[name]}")
        sizes.append(value)
    return sizes


def _body(path, cell):
    """Numbered lines between the cell's .subckt and its .ends, comments left out."""
    lines = _logical_lines(path.read_text())
    for start, (_, line) in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            break
    else:
        raise SourceError(f"{path} holds no subcircuit {cell}")
    body = []
    for number, line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return body
        body.append((f"{path}:{number}", words))
    raise SourceError(f"{path}: {cell} has no .ends")


def cut_out(path, cell):
    """Gate source and device line of every pMOS of the cell, by device key, in file order."""
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"netlist {path} is missing")

    # sources by the net they drive, pMOS lines in file order
    sources, pmos = {}, []
    for where, words in _body(path, cell):
        kind = words[0][0].lower()
        if kind == "v":
            if len(words) != 5 or words[3].lower() != "dc":
                raise SourceError(f"{where}: source line '{' '.join(words)}' is not {SOURCE_LINE}")
            value = _number(words[4], where)
            if words[1].lower() in sources:
                raise SourceError(f"{where}: net {words[1]} is driven by a second source")
            sources[words[1].lower()] = (where, words, value)
        elif kind == "x" and len(words) >= 6 and "fet" in words[5]:
            if "pfet" in words[5]:
                pmos.append((where, words))
        elif kind == "c" and len(words) >= 4:
            continue
        else:
            raise SourceError(f"{where}: '{' '.join(words)}' is neither a MOS, a capacitor nor a gate source")
    if not pmos:
        raise SourceError(f"{path}: {cell} has no pMOS")

    # each pMOS with the source that drives its gate
    found, used = [], set()
    for where, words in pmos:
        instance = words[0]
        if not INSTANCE.match(instance):
            raise SourceError(f"{where}: instance name {instance} is not a plain SPICE name")
        gate = words[2].lower()
        if gate not in sources:
            raise SourceError(f"{where}: no gate source drives the gate {words[2]} of {instance}")
        source_where, source, value = sources[gate]
        if gate != gate_net(instance) or source[0].lower() != source_name(instance):
            raise SourceError(f"{source_where}: {instance} is driven by {source[0]} on {source[1]}, "
                              f"not by {source_name(instance)} on {gate_net(instance)}")
        used.add(gate)
        found.append((instance, source, words, value, *_size(words, where)))
    unused = sorted(set(sources) - used)
    if unused:
        where, source, _ = sources[unused[0]]
        raise SourceError(f"{where}: source {source[0]} drives no pMOS gate")
    names = [instance.lower() for instance, *_ in found]
    if len(set(names)) != len(names):
        raise SourceError(f"{path}: {cell} names a pMOS twice")

    # keys by the gate net at the source's far end and the channel nets
    devices = [Device(instance, words[1], source[2], words[3], words[4], words[5], "")
               for instance, source, words, *_ in found]
    keys = Subcircuit(cell, [], devices).device_keys()
    return {keys[item[0]]: CutDevice(keys[item[0]], *item) for item in found}


def match(cut, expected, path):
    """The cut-out devices in the shift set's order; a pMOS missing on either side fails."""
    missing = [key for key in expected if key not in cut]
    if missing:
        raise SourceError(f"{path}: {len(missing)} pMOS of the shift set are not in the file, first {missing[0]}")
    extra = [key for key in cut if key not in expected]
    if extra:
        raise SourceError(f"{path}: the file holds {len(extra)} pMOS that the shift set does not name, first {extra[0]}")
    return [cut[key] for key in expected]


# sweep

def render(devices, netlist="", stop=gate_source.STOP, step=gate_source.STEP):
    if not devices:
        raise ValueError("no devices to sweep")
    return render_deck(
        f"{DECK}.sp.j2",
        netlist=netlist,
        models=kit.model_library(),
        corner=kit.PROCESS_CORNER,
        temp=gate_source.TEMPERATURE,
        vdd=gate_source.VDD,
        drain=f"{gate_source.VDD - gate_source.VDS:.9g}",
        devices=[device.bench() for device in devices],
        stop=f"{stop:.9g}",
        step=f"{step:.9g}",
    )


def sweep(devices, run_dir, cache_dir, netlist="", stop=gate_source.STOP, step=gate_source.STEP):
    """|Vth| in volts of every device with its source as written and at 0, from one ngspice session."""
    deck = render(devices, netlist, stop, step)
    expect = [f"{kind}_{device.name}_{state}" for device in devices for state in STATES for kind in ("vth", "shift")]
    values = gate_source.run_logged(deck, DECK, run_dir, cache_dir, expect)

    thresholds = {}
    for device in devices:
        applied = {state: values[f"shift_{device.name}_{state}"] for state in STATES}
        for state, value in (("written", device.written_v), ("zero", 0.0)):
            if abs(applied[state] - value) > gate_source.SHIFT_READBACK:
                raise gate_source.VthError(f"{device.key} ({device.instance}): gate source reads {applied[state]} V "
                                           f"in the {state} sweep, expected {value} V")
        thresholds[device.key] = {state: values[f"vth_{device.name}_{state}"] for state in STATES}
    return thresholds


def measure(path, cell, expected, run_dir, cache_dir):
    """One row per pMOS of the shift set: written and expected shifts, and both thresholds."""
    devices = match(cut_out(path, cell), expected, path)
    thresholds = sweep(devices, run_dir, cache_dir, str(path))
    return [
        dict(key=device.key, instance=device.instance, w=device.w, l=device.l, written_v=device.written_v,
             expected_v=expected[device.key], vth_zero_v=thresholds[device.key]["zero"],
             vth_written_v=thresholds[device.key]["written"])
        for device in devices
    ]


def results_path(build, cell, corner):
    return Path(build) / "checks" / f"gate_source.{kit.full_name(cell)}.{corner}.json"


def measure_corner(cell, corner, build):
    """Rows of one cell's written netlist at one corner, against the shift set of its extracted netlist."""
    full = kit.full_name(cell)
    build = Path(build)
    subcircuit = read_subcircuit(build / "extracted" / f"{full}.spice", full)
    expected = corners.shift_set(corner, subcircuit)
    netlist = build / "netlists" / corner / f"{full}.sp"
    rows = measure(netlist, full, expected, build / "runs" / "gate_source" / corner / full, build / "cache")
    data = dict(cell=full, corner=corner, netlist=str(netlist), expected=expected, rows=rows)
    files.write_json(results_path(build, cell, corner), data)
    return data


# judgement

@dataclass
class Verdict:
    key: str
    instance: str
    written_v: float
    expected_v: float
    increase_v: float

    @property
    def error_v(self):
        return self.increase_v - self.expected_v


def _finite(number, what):
    if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
        raise SourceError(f"{what} is {json.dumps(number)}, not a finite number")
    return number


def verdicts(data):
    """One verdict per device of the shift set; a device without a complete row fails."""
    try:
        expected = dict(data["expected"])
        rows = {row["key"]: row for row in data["rows"]}
    except (KeyError, TypeError, ValueError) as error:
        raise SourceError(f"results lack their shift set or rows ({error!r})") from None
    if not expected:
        raise SourceError("results name no devices")
    result = []
    for key, value in expected.items():
        if key not in rows:
            raise SourceError(f"no result for {key}")
        row = rows[key]
        if not isinstance(row.get("instance"), str):
            raise SourceError(f"{key}: the result names no instance")
        numbers = {field: _finite(row.get(field), f"{key}: {field}") for field in ("written_v", "vth_zero_v", "vth_written_v")}
        result.append(Verdict(key, row["instance"], numbers["written_v"], _finite(value, f"{key}: shift set value"),
                              numbers["vth_written_v"] - numbers["vth_zero_v"]))
    extra = sorted(set(rows) - set(expected))
    if extra:
        raise SourceError(f"result for {extra[0]}, which the shift set does not name")
    return result


def worst(items):
    if not items:
        raise SourceError("no devices to judge")
    return max(items, key=lambda item: abs(item.error_v))


def misses(items, limit=gate_source.LIMIT):
    worst(items)
    return [item for item in items if abs(item.error_v) > limit]


def verdict_line(item, failing, check):
    return (f"{'miss' if failing else 'pass'} gate-source {check} {item.key} ({item.instance}): "
            f"written {item.written_v * 1e3:.3f} mV, shift set {item.expected_v * 1e3:.3f} mV, "
            f"|Vth| increase {item.increase_v * 1e3:.3f} mV, error {item.error_v * 1e3:+.4f} mV "
            f"(limit {gate_source.LIMIT * 1e3:g} mV)")


def judge_file(path):
    """Prints one line per device and a worst line; True when no device misses."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SourceError(f"results {path} are missing") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SourceError(f"results {path} are not JSON ({error})") from None
    try:
        items = verdicts(data)
        failing = misses(items)
    except SourceError as error:
        raise SourceError(f"{path}: {error}") from None
    check = f"{data.get('cell', '?')}.{data.get('corner', '?')}"
    for item in items:
        print(verdict_line(item, item in failing, check))
    largest = worst(items)
    print(f"worst gate-source {check}: {largest.key} ({largest.instance}), error {largest.error_v * 1e3:+.4f} mV, "
          f"{len(failing)} of {len(items)} devices miss")
    return not failing


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rageflop.checks.netlist_sources",
                                     description="Threshold increase of every pMOS of written netlists.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("measure", help="sweep every pMOS of one netlist and write its results")
    run.add_argument("cell")
    run.add_argument("corner")
    run.add_argument("--build", default="build")
    judge = commands.add_parser("judge", help="one pass or miss line per device of each results file")
    judge.add_argument("results", nargs="*")
    arguments = parser.parse_args(argv)

    if arguments.command == "measure":
        try:
            data = measure_corner(arguments.cell, arguments.corner, arguments.build)
        except (SourceError, NetlistError, corners.CornerError, ngspice.NgspiceError, gate_source.VthError,
                kit.KitError) as error:
            print(f"gate-source: {error}", file=sys.stderr)
            return 2
        print(f"measured gate-source {data['cell']}.{data['corner']}: {len(data['rows'])} pMOS")
        return 0

    if not arguments.results:
        print("gate-source: no results to judge", file=sys.stderr)
        return 2
    status = 0
    for path in arguments.results:
        try:
            if not judge_file(path):
                status = max(status, 1)
        except SourceError as error:
            print(f"gate-source: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
