"""What the benches share: a job's files, its netlists and the deck context."""
import contextlib
from dataclasses import dataclass
from pathlib import Path

from .. import cells, files, kit
from ..ageing import corners
from ..spice import netlist

NS = 1e-9
PF = 1e-12

SLEWS_NS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS_PF = [0.0005, 0.002, 0.008, 0.03, 0.12]

# The path bench and the SP transient keep the fixed step and tolerances of the first builds.
FIXED_STEP_OPTIONS = "method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 gmin=1e-15"
# A round 5 ps step stopped ngspice with "timestep too small" at a PWL corner of one delay point,
# where 4.87 ps and 10 ps ran through, so the step is kept off-round.
MAX_STEP_S = 4.87e-12

# Error control of the benches, by bench kind. ngspice's default chgtol of 1e-14 C is more than the
# charge on most nodes of a cell (1 fF at 1.8 V holds 1.8e-15 C), so the control would ignore them
# and let slews go wrong; at 1e-17 C it follows them. The looser settings tried missed the
# convergence check or came close: at trtol 7 a dfxtp_1 slew moved by 0.98% against 1%, at reltol 1e-4
# the xor2_1 delay at 1.5 ns and 0.5 fF by 0.27% against 0.2%, and at reltol 5e-5 the dlclkp_2 GATE
# setup at a 1.5 ns clock slew by 0.24 ps against 0.2 ps. A short probe keeps the fixed step.
TOLERANCES = {
    "delay": dict(reltol=1e-4, chgtol=1e-17, trtol=3, abstol=1e-12, vntol=1e-6),
    "gate": dict(reltol=3e-5, chgtol=1e-17, trtol=3, abstol=1e-12, vntol=1e-6),
    "probe": dict(reltol=2e-5, chgtol=1e-17, trtol=1, abstol=1e-12, vntol=1e-6),
    "fixed": dict(reltol=1e-4, chgtol=1e-17, trtol=7, abstol=1e-12, vntol=1e-6),
}
# A finer run tightens the truncation error alone, by trtol. With reltol tightened tenfold instead, the
# Newton iterations of dfrtp_4 probes failed at PWL corners ("timestep too small" on the RESET_B source).
SCALED = ("trtol",)
# the largest step only guards a measured window
WINDOW_STEPS = 50

REFINE_ROUNDS = 3


class CharacterizationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Precision:
    """Multiples of the benches' largest steps and of their truncation-error tolerance (trtol)."""
    step: float = 1.0
    tolerance: float = 1.0

    def tolerances(self, kind):
        return " ".join(f"{name}={value * (self.tolerance if name in SCALED else 1):.3g}"
                        for name, value in TOLERANCES[kind].items())

    def options(self, kind="delay"):
        return f"method=gear {self.tolerances(kind)} gmin=1e-15"

    def window_step(self, window):
        return window / WINDOW_STEPS * self.step

    def fixed_step(self):
        return MAX_STEP_S * self.step


# The benches read bench.PRECISION when they lay out a point, so that the convergence check can
# run them finer.
PRECISION = Precision()


@contextlib.contextmanager
def precision(step=1.0, tolerance=1.0):
    global PRECISION
    saved = PRECISION
    PRECISION = Precision(step, tolerance)
    try:
        yield PRECISION
    finally:
        PRECISION = saved


@dataclass
class Job:
    cell: cells.Cell
    corner: str
    build: Path = Path("build")

    @property
    def extracted(self):
        return self.build / "extracted" / f"{self.cell.full_name}.spice"

    @property
    def template(self):
        return self.build / "netlists" / "template" / f"{self.cell.full_name}.sp"

    @property
    def netlist(self):
        return self.build / "netlists" / self.corner / f"{self.cell.full_name}.sp"

    @property
    def tables(self):
        return self.build / "tables" / self.corner / self.cell.full_name

    def run_dir(self, group):
        return self.build / "runs" / self.corner / self.cell.full_name / group

    @property
    def cache(self):
        return self.build / "cache"


def netlist_note(job):
    return f"* {job.cell.full_name} with a series gate source on every pMOS, written by rageflop"


def write_template(job):
    """The netlist with zero sources, which the benches include and alter to the corner's shifts."""
    subcircuit = netlist.read_subcircuit(job.extracted, job.cell.full_name)
    text = netlist.write_subcircuit(subcircuit, None, netlist_note(job) + " (template, zero shifts)")
    files.write_text(job.template, text)


def write_netlist(job):
    """The corner's netlist with its shifts as numbers."""
    subcircuit = netlist.read_subcircuit(job.extracted, job.cell.full_name)
    shifts = corners.shift_set(job.corner, subcircuit)
    text = netlist.write_subcircuit(subcircuit, shifts, netlist_note(job) + f" (corner {job.corner})")
    files.write_text(job.netlist, text)
    return subcircuit, shifts


def write_netlists(job):
    """Both netlists of a job, for benches run outside make."""
    write_template(job)
    return write_netlist(job)


def load_netlists(job):
    """Subcircuit and shift set of a job whose netlists the netlist step has written."""
    subcircuit = netlist.read_subcircuit(job.extracted, job.cell.full_name)
    shifts = corners.shift_set(job.corner, subcircuit)
    for path in (job.template, job.netlist):
        if not path.is_file():
            raise CharacterizationError(f"{path} is missing; run the netlist step of {job.cell.full_name} "
                                        f"at {job.corner} first")
    return subcircuit, shifts


def deck_context(job, bench, subcircuit, shifts, points, direct=False, tolerance_set="delay"):
    """direct includes the corner's netlist with its shifts as numbers, in place of the template and alter;
    tolerance_set names the error control of the bench kind."""
    return dict(
        bench=bench,
        cell=job.cell.full_name,
        corner=job.corner,
        models=str(kit.model_library()),
        netlist=str((job.netlist if direct else job.template).resolve()),
        temp=corners.TEMP,
        vdd=corners.VDD,
        options=PRECISION.options(tolerance_set),
        dut_nodes=" ".join(port.lower() for port in subcircuit.ports),
        inputs=[pin.lower() for pin in job.cell.inputs],
        outputs=[pin.lower() for pin in job.cell.outputs],
        alters=[] if direct else netlist.alter_lines(subcircuit, shifts),
        points=points,
    )


def start_grid(job, group, fresh, named):
    """The fresh corner's grid for an aged corner, else the catalogue's, else the named grid."""
    if fresh is not None:
        return fresh["index_1"], fresh["index_2"]
    return job.cell.grids.get(group, named)


def added_points(axis, named):
    return sorted(set(axis) - set(named))


def jsonable(misses):
    return [dict(miss, point=list(miss["point"])) for miss in misses]

