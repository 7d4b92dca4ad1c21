"""Stress transient of one cell: its input sequence, deck and ngspice run."""
import random
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..ageing import corners
from ..ageing.stress import check_profile, input_chain
from ..measure.bench import FIXED_STEP_OPTIONS
from ..spice import netlist, ngspice
from ..spice.decks import render as render_deck

POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
DECK = "stress"
SEED = 1
# the slew is the 20% to 80% time, as in the kit's header
SLEW_SHARE = 0.6
# ngspice's smallest time step is 1e-11 of the largest. Runs of 2,000 cycles stopped with "timestep too small"
# at a PWL corner just past 2^-19 s at a 4.87 ps step and past 2^-16 s at 48.7 ps, where the spacing of the time
# values grows to 7 smallest steps or more, so the run is split into segments that each start at t = 0 and end
# before 2^-20 s.
MAX_SEGMENT_NS = 2 ** -20 * 1e9
# ngspice cuts a longer control line short without a word, so the deck reads back every altered source
MAX_LINE = 8000


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transient:
    """Run settings; times in ns, the load in pF."""
    cycles: int = 2000
    segment: int = 80
    startup: int = 5
    period: float = 10.0
    slew: float = 0.04
    load: float = 0.002
    step: float = 0.00487
    seed: int = SEED
    first_edge: float = 1.0

    @property
    def ramp(self):
        return self.slew / SLEW_SHARE

    def cycle_start(self, index):
        return self.first_edge + index * self.period

    @property
    def segments(self):
        return self.cycles // self.segment

    @property
    def stop(self):
        return self.cycle_start(self.startup + self.segment)


FINE = Transient()
COARSE = Transient(step=0.0487)
STEPS = {"fine": FINE, "coarse": COARSE}


# input sequence

def input_sequence(profile, cycles, seed):
    """Level of every data input in each cycle. Each input follows its own two-state chain, drawn from
    a generator seeded by the seed and the pin name, so adding an input leaves the others unchanged."""
    sequence = {}
    for pin in sorted(profile.data):
        probability, activity = profile.data[pin]
        chain = input_chain(pin, probability, activity)
        generator = random.Random(f"{seed}:{pin}")
        level = 1 if generator.random() < probability else 0
        levels = []
        for _ in range(cycles):
            levels.append(level)
            level = 1 if generator.random() < chain[level][1] else 0
        sequence[pin] = levels
    return sequence


def statistics(levels):
    """Share of cycles at 1 and share of cycle boundaries where the level changes."""
    if len(levels) < 2:
        raise CheckError("a sequence needs two cycles at least")
    changes = sum(1 for before, after in zip(levels, levels[1:]) if before != after)
    return sum(levels) / len(levels), changes / (len(levels) - 1)


# stimulus

def pwl_lines(points, per_line=6):
    pairs = [f"{when:.9g}n {volts:.6g}" for when, volts in points]
    return [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]


def data_points(levels, settings, vdd):
    """Ramps centred on the cycle starts where the level changes."""
    half = settings.ramp / 2
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            centre = settings.cycle_start(index)
            points += [(centre - half, levels[index - 1] * vdd), (centre + half, levels[index] * vdd)]
    return points


def clock_points(duty, count, settings, vdd):
    """High until the first cycle starts; each cycle falls at its start and rises after 1 - duty of it."""
    half = settings.ramp / 2
    points = [(0.0, vdd)]
    for index in range(count):
        fall = settings.cycle_start(index)
        rise = fall + (1 - duty) * settings.period
        points += [(fall - half, vdd), (fall + half, 0.0), (rise - half, 0.0), (rise + half, vdd)]
    return points


def check_settings(settings):
    if settings.segment < 1 or settings.cycles < 1 or settings.startup < 0:
        raise CheckError(f"{settings.cycles} cycles in segments of {settings.segment} after {settings.startup} "
                         f"start-up cycles is no run")
    if settings.cycles % settings.segment:
        raise CheckError(f"{settings.cycles} cycles do not split into segments of {settings.segment}")
    if settings.stop > MAX_SEGMENT_NS:
        raise CheckError(f"a segment of {settings.stop:g} ns runs past {MAX_SEGMENT_NS:.1f} ns")
    if not 0 < settings.step < settings.ramp:
        raise CheckError(f"step {settings.step} ns must be positive and shorter than the {settings.ramp:.4g} ns ramp")
    if not 0 < settings.ramp < settings.first_edge:
        raise CheckError(f"ramp {settings.ramp:.4g} ns must be shorter than the {settings.first_edge} ns lead-in")
    if settings.load < 0:
        raise CheckError(f"load {settings.load} pF is negative")


def check_duty(profile, settings):
    if profile.clock is None:
        return
    for share in (profile.duty, 1 - profile.duty):
        if share * settings.period <= settings.ramp:
            raise CheckError(f"clock duty {profile.duty} leaves a phase no longer than the {settings.ramp:.4g} ns ramp")


# deck

def node(net, ports):
    return net.lower() if net in ports else f"xdut.{net.lower()}"


def deck_devices(subcircuit):
    keys = subcircuit.device_keys()
    ports = set(subcircuit.ports)
    return [dict(name=device.instance.lower(), key=keys[device.instance], gate=node(device.gate, ports),
                 source=node(device.source, ports), drain=node(device.drain, ports))
            for device in subcircuit.pmos]


def segment_sources(profile, sequence, settings, vdd):
    """Per segment, the data sources as alter vectors in seconds and their expected lengths. A segment
    replays the start-up cycles just before its own cycles, so that the cell enters them in the state
    that a single long run would give."""
    segments = []
    for index in range(settings.segments):
        first = index * settings.segment
        sources = []
        for pin in sorted(profile.data):
            points = data_points(sequence[pin][first:first + settings.startup + settings.segment], settings, vdd)
            values = " ".join(f"{when * 1e-9:.9g} {volts:g}" for when, volts in points)
            line = f"alter @v{pin.lower()}[pwl] = [ {values} ]"
            if len(line) > MAX_LINE:
                raise CheckError(f"input {pin} of segment {index} needs a control line of {len(line)} characters, "
                                 f"longer than {MAX_LINE}")
            sources.append((pin.lower(), values, 2 * len(points)))
        segments.append(dict(name=f"s{index}", pwl=[(pin, values) for pin, values, _ in sources],
                             lengths={pin: length for pin, _, length in sources}))
    return segments


def render(subcircuit, netlist_path, profile, sequence, settings):
    return deck_text(subcircuit, netlist_path, profile, sequence, settings)[0]


def deck_text(subcircuit, netlist_path, profile, sequence, settings):
    """Transient deck of one cell, with its segments and devices. The extracted netlist has no gate
    sources, so each pMOS is judged against its own gate net."""
    check_profile(subcircuit, profile)
    check_settings(settings)
    check_duty(profile, settings)
    total = settings.startup + settings.cycles
    for pin in profile.data:
        if len(sequence.get(pin, ())) != total:
            raise CheckError(f"{subcircuit.name}: input {pin} has {len(sequence.get(pin, ()))} levels, "
                             f"the run needs {total}")
    vdd = corners.VDD
    segments = segment_sources(profile, sequence, settings, vdd)
    clock = None
    if profile.clock:
        clock = dict(pin=profile.clock.lower(),
                     lines=pwl_lines(clock_points(profile.duty, settings.startup + settings.segment, settings, vdd)))
    named = set(profile.data) | set(profile.fixed) | ({profile.clock} if profile.clock else set())
    outputs = [port.lower() for port in subcircuit.ports if port not in named and port not in POWER_PINS]
    devices = deck_devices(subcircuit)
    saved = sorted({f"v({device[terminal]})" for device in devices for terminal in ("gate", "source", "drain")})
    deck = render_deck(
        "stress.sp.j2",
        cell=subcircuit.name,
        cycles=settings.segment,
        startup=settings.startup,
        period=f"{settings.period:g}",
        models=str(kit.model_library()),
        netlist=str(Path(netlist_path).resolve()),
        temp=corners.TEMP,
        options=FIXED_STEP_OPTIONS,
        dut_nodes=" ".join(port.lower() for port in subcircuit.ports),
        vdd=vdd,
        fixed=[(pin.lower(), f"{level * vdd:g}") for pin, level in sorted(profile.fixed.items())],
        clock=clock,
        data=[pin.lower() for pin in sorted(profile.data)],
        outputs=outputs,
        load=f"{settings.load:g}p",
        saved=saved,
        segments=segments,
        step=f"{settings.step:g}n",
        stop=f"{settings.stop:.9g}n",
        start=f"{settings.cycle_start(settings.startup):.9g}n",
        half=f"{vdd / 2:g}",
        devices=devices,
    )
    return deck, segments, devices


def simulate(subcircuit, netlist_path, profile, sequence, settings, run_dir, cache_dir):
    """Stressed share of every pMOS by device key, and the seconds that ngspice took (None from the cache)."""
    deck, segments, devices = deck_text(subcircuit, netlist_path, profile, sequence, settings)
    expect = [f"{segment['name']}_points_{pin}" for segment in segments for pin in segment["lengths"]]
    expect += [f"{segment['name']}_{device['name']}" for segment in segments for device in devices]
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cached = (Path(cache_dir) / f"{ngspice.cache_key(deck, run_dir)}.json").is_file()
    began = time.monotonic()
    values = ngspice.run(deck, DECK, run_dir, cache_dir, expect)
    seconds = None if cached else time.monotonic() - began
    for segment in segments:
        for pin, length in segment["lengths"].items():
            read = values[f"{segment['name']}_points_{pin}"]
            if read != length:
                raise CheckError(f"{subcircuit.name}: input {pin} of segment {segment['name']} has {read:g} "
                                 f"PWL values in ngspice, the deck gave {length}")
    measured = settings.cycles * settings.period * 1e-9
    return {device["key"]: sum(values[f"{segment['name']}_{device['name']}"] for segment in segments) / measured
            for device in devices}, seconds
