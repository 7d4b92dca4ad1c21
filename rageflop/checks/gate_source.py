"""Constant-current threshold of pMOS devices behind their series gate sources."""
import argparse
import math
import re
import sys
from pathlib import Path

from .. import kit
from ..spice import ngspice
from ..spice.decks import render as render_deck
from ..spice.netlist import Device, Subcircuit, source_name, write_subcircuit

MODELS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SHIFTS = (0, 0.025, 0.05, 0.1)
VDD = 1.8
VDS = 0.05
CURRENT_PER_SQUARE = 100e-9
TEMPERATURE = 25
STOP = VDD
STEP = 0.001
LIMIT = 0.001
SHIFT_READBACK = 1e-9
DECK = "vth_sweep"
KIT_PREFIX = "sky130_fd_pr__"
MODEL_NAME = re.compile(r"^[A-Za-z_]\w*$")


class VthError(RuntimeError):
    pass


def instance_name(model):
    return "x" + model.removeprefix(KIT_PREFIX).lower()


def bench_device(model, w, l):
    """Series source and device lines for one bare pMOS, body tied to its source."""
    instance = instance_name(model)
    device = Device(instance, f"drain_{instance}", "gate", "supply", "supply", model, f"w={w:.9g} l={l:.9g}")

    # take both lines from the cell writer, so the bench drives the same source the cells get
    lines = write_subcircuit(Subcircuit(instance, [], [device])).splitlines()
    source = next(line for line in lines if line.split()[0] == source_name(instance))
    device_line = next(line for line in lines if line.split()[0] == instance)
    return {
        "instance": instance,
        "drain": device.drain,
        "source": source,
        "device": device_line,
        "target": f"{CURRENT_PER_SQUARE * w / l:.9g}",
    }


def _check_inputs(models, shifts, w, l, stop, step):
    if not models:
        raise ValueError("no models to sweep")
    for model in models:
        if not isinstance(model, str) or not MODEL_NAME.match(model):
            raise ValueError(f"model name {model!r} is not a plain SPICE name")
    instances = [instance_name(model) for model in models]
    if len(set(instances)) != len(instances):
        raise ValueError(f"models repeat: {list(models)}")
    if not shifts:
        raise ValueError("no shifts to sweep")
    if not all(math.isfinite(shift) for shift in shifts):
        raise ValueError(f"shifts must be finite numbers: {list(shifts)}")
    if len(set(shifts)) != len(shifts):
        raise ValueError(f"shifts repeat: {list(shifts)}")
    if not (w > 0 and l > 0):
        raise ValueError(f"device size w={w} l={l} must be positive")
    if not (0 < step < stop):
        raise ValueError(f"sweep to {stop} V in steps of {step} V is not a sweep")


def render(models, shifts, w, l, stop=STOP, step=STEP):
    _check_inputs(models, shifts, w, l, stop, step)
    return render_deck(
        "vth_sweep.sp.j2",
        models=kit.model_library(),
        corner=kit.PROCESS_CORNER,
        temp=TEMPERATURE,
        vdd=VDD,
        drain=f"{VDD - VDS:.9g}",
        devices=[bench_device(model, w, l) for model in models],
        shifts=[repr(float(shift)) for shift in shifts],
        stop=f"{stop:.9g}",
        step=f"{step:.9g}",
    )


def _first_log_error(log_file):
    if not log_file.is_file():
        return None
    for line in log_file.read_text(errors="replace").splitlines():
        if "error" in line.lower():
            return line.strip()
    return None


def run_logged(deck, name, run_dir, cache_dir, expect):
    """ngspice.run, with the log's first error line added to a failure that does not quote it."""
    # drop an old log first, so a failure before ngspice starts is not explained by a stale one
    log_file = Path(run_dir) / f"{name}.log"
    log_file.unlink(missing_ok=True)
    try:
        return ngspice.run(deck, name, run_dir, cache_dir, expect)
    except ngspice.NgspiceError as error:
        reason = _first_log_error(log_file)
        if reason is None or reason in str(error):
            raise
        raise ngspice.NgspiceError(f"{error}: {reason}") from None


def sweep(models=MODELS, shifts=SHIFTS, w=1.0, l=0.15, run_dir="build/vth", cache_dir="build/cache", stop=STOP, step=STEP):
    """|Vth| in volts per model and shift, all from one ngspice session."""
    deck = render(models, shifts, w, l, stop, step)
    names = {
        (model, shift): f"{instance_name(model)}_s{index}"
        for model in models
        for index, shift in enumerate(shifts)
    }
    expect = [f"{kind}_{name}" for name in names.values() for kind in ("vth", "shift")]
    values = run_logged(deck, DECK, run_dir, cache_dir, expect)

    result = {model: {} for model in models}
    for (model, shift), name in names.items():
        applied = values[f"shift_{name}"]
        if abs(applied - shift) > SHIFT_READBACK:
            raise VthError(f"{model}: gate source reads {applied} V after alter, expected {shift} V")
        result[model][shift] = values[f"vth_{name}"]
    return result


def vth_increase_errors(result):
    """Worst |(Vth(shift) - Vth(0)) - shift| per model, in volts."""
    if not result:
        raise ValueError("no models in the sweep result")
    errors = {}
    for model, by_shift in result.items():
        if 0 not in by_shift:
            raise ValueError(f"{model}: no threshold at zero shift to compare against")
        shifts = [shift for shift in by_shift if shift != 0]
        if not shifts:
            raise ValueError(f"{model}: no threshold at a nonzero shift")
        errors[model] = max(abs(by_shift[shift] - by_shift[0] - shift) for shift in shifts)
    return errors


def over_limit(errors, limit=LIMIT):
    return [model for model, error in errors.items() if error > limit]


def table(result):
    lines = [f"{'model':<30} {'shift mV':>9} {'|Vth| V':>10} {'increase mV':>12} {'error mV':>9}"]
    for model, by_shift in result.items():
        for shift, vth in by_shift.items():
            increase = vth - by_shift[0]
            lines.append(
                f"{model:<30} {shift * 1e3:>9.1f} {vth:>10.6f} {increase * 1e3:>12.4f} {(increase - shift) * 1e3:>9.4f}"
            )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rageflop.checks.gate_source", description="Threshold increase of bare pMOS devices behind series gate sources.")
    parser.add_argument("--run-dir", default="build/vth")
    parser.add_argument("--cache-dir", default="build/cache")
    arguments = parser.parse_args(argv)

    try:
        result = sweep(run_dir=arguments.run_dir, cache_dir=arguments.cache_dir)
        errors = vth_increase_errors(result)
    except (ngspice.NgspiceError, VthError, kit.KitError) as error:
        print(f"vth: {error}", file=sys.stderr)
        return 2

    print(table(result))
    failing = over_limit(errors)
    for model in failing:
        print(f"vth: {model} misses the shift by {errors[model] * 1e3:.4f} mV, limit {LIMIT * 1e3:.1f} mV", file=sys.stderr)
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
