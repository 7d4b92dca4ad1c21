"""python3 -m rageflop.paths: the map, sta, compare and change stages of a design at one corner."""
import argparse
import sys
import time

from .. import kit
from ..ageing import corners
from ..liberty.header import LibertyError
from ..measure.stimulus import StimulusError
from ..spice import ngspice
from .compare import LIMIT, check, check_change
from .design import PathError, design
from .mapping import map_design
from .sta import time_paths, worst_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rageflop.paths")
    parser.add_argument("corner")
    parser.add_argument("--design", default="counter8")
    parser.add_argument("--build", default="build")
    parser.add_argument("--stage", choices=("map", "sta", "compare", "change"), default="compare")
    parser.add_argument("--fresh", default=corners.FRESH, help="the fresh corner, for --stage change")
    arguments = parser.parse_args(argv)

    began = time.perf_counter()
    try:
        chosen = design(arguments.design)
        corners.corner(arguments.corner)
        name = f"{chosen.name} at {arguments.corner}"
        if arguments.stage == "map":
            netlist = map_design(chosen, arguments.corner, arguments.build)
            counts = {}
            for instance in netlist.instances:
                counts[instance.cell] = counts.get(instance.cell, 0) + 1
            listed = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
            print(f"map {name}: {listed} ({time.perf_counter() - began:.1f} s)")
        elif arguments.stage == "sta":
            paths = time_paths(chosen, arguments.corner, arguments.build)
            path = worst_path(paths)
            print(f"sta {name}: {len(paths)} paths, worst {path.launch_clock_pin} to {path.capture_pin} "
                  f"arrives at {path.arrival:.6f} ns ({time.perf_counter() - began:.1f} s)")
        elif arguments.stage == "change":
            data = check_change(chosen, arguments.fresh, arguments.corner, arguments.build)
            print(f"{data['verdict']} path change {chosen.name} from {arguments.fresh} to {arguments.corner}: "
                  f"STA {1000 * data['sta_change_ns']:+.2f} ps, ngspice {1000 * data['ngspice_change_ns']:+.2f} ps, "
                  f"bound {1000 * data['bound_ns']:.2f} ps")
            return 0 if data["verdict"] == "pass" else 1
        else:
            data, seconds = check(chosen, arguments.corner, arguments.build)
            print(f"{data['verdict']} path {name}: {data['launch_clock_pin']} to {data['capture_pin']} "
                  f"({data['launch_edge']}), STA {data['sta_arrival_ns']:.6f} ns, "
                  f"ngspice {data['ngspice_arrival_ns']:.6f} ns, error {100 * data['error_share']:+.2f}% "
                  f"(limit {100 * LIMIT:g}%), ngspice {seconds:.1f} s")
            return 0 if data["verdict"] == "pass" else 1
    except (PathError, ngspice.NgspiceError, kit.KitError, corners.CornerError, StimulusError,
            LibertyError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"path check {arguments.design} at {arguments.corner} failed: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
