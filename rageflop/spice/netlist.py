"""Cell subcircuits with a series gate source on every pMOS."""
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(RuntimeError):
    pass


@dataclass
class Device:
    instance: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: str

    @property
    def is_pmos(self):
        return "pfet" in self.model

    @property
    def key(self):
        """Name by nets, because Magic renumbers instances."""
        first, second = sorted((self.source, self.drain))
        return f"{self.gate}:{first}:{second}"


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    other: list = field(default_factory=list)

    @property
    def pmos(self):
        return [device for device in self.devices if device.is_pmos]

    def device_keys(self):
        """Unique key per pMOS; parallel fingers get #2, #3 in file order."""
        keys = {}
        counts = {}
        for device in self.pmos:
            counts[device.key] = counts.get(device.key, 0) + 1
            keys[device.instance] = device.key if counts[device.key] == 1 else f"{device.key}#{counts[device.key]}"
        return keys


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_subcircuit(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    lines = _logical_lines(path.read_text())
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise NetlistError(f"{path} holds no subcircuit {cell}")

    ports = lines[start].split()[2:]
    devices, other = [], []
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "Xx" and len(words) >= 6 and ("fet" in words[5]):
            params = " ".join(words[6:])
            devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5], params))
        elif words[0][0] in "Cc":
            other.append(line)
        else:
            raise NetlistError(f"{path}: {cell} holds a line that is neither a MOS nor a capacitor: '{line}'")
    else:
        raise NetlistError(f"{path}: {cell} has no .ends")
    if not devices:
        raise NetlistError(f"{path}: {cell} has no transistors")
    if not any(device.is_pmos for device in devices):
        raise NetlistError(f"{path}: {cell} has no pMOS")
    return Subcircuit(cell, ports, devices, other)


def check_shift_set(subcircuit, shifts):
    """A shift set names every pMOS of the cell and nothing else."""
    keys = set(subcircuit.device_keys().values())
    unknown = sorted(set(shifts) - keys)
    missing = sorted(keys - set(shifts))
    if unknown:
        raise NetlistError(f"{subcircuit.name}: shift set names devices that are not in the cell: {unknown[:3]}")
    if missing:
        raise NetlistError(f"{subcircuit.name}: shift set leaves out {len(missing)} pMOS, first {missing[0]}")


def source_name(instance):
    return f"vshift_{instance.lower()}"


def gate_net(instance):
    return f"shifted_gate_{instance.lower()}"


def write_subcircuit(subcircuit, shifts=None, header=""):
    """Subcircuit text with gate sources; shifts maps device key to volts (default 0)."""
    keys = subcircuit.device_keys()
    if shifts is None:
        shifts = {key: 0.0 for key in keys.values()}
    check_shift_set(subcircuit, shifts)
    lines = [header] if header else []
    lines.append(f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}")
    for device in subcircuit.devices:
        if device.is_pmos:
            key = keys[device.instance]
            shift = shifts[key]
            gate = gate_net(device.instance)
            lines.append(f"* {key}")
            lines.append(f"{source_name(device.instance)} {gate} {device.gate} dc {shift:.9g}")
            lines.append(f"{device.instance} {device.drain} {gate} {device.source} {device.body} {device.model} {device.params}")
        else:
            lines.append(f"{device.instance} {device.drain} {device.gate} {device.source} {device.body} {device.model} {device.params}")
    lines.extend(subcircuit.other)
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"


def alter_lines(subcircuit, shifts, instance="xdut"):
    """ngspice control lines that set a shift set on the template's sources."""
    keys = subcircuit.device_keys()
    check_shift_set(subcircuit, shifts)
    lines = []
    for name, key in keys.items():
        value = shifts[key]
        lines.append(f"alter v.{instance}.{source_name(name)} dc = {value:.9g}")
    return lines
