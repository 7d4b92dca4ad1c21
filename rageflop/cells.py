"""Cell catalogue: pins, state groups, arcs, constraint criteria and activity."""
from dataclasses import dataclass, field

from . import kit


class CatalogueError(KeyError):
    pass


@dataclass(frozen=True)
class DelayArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str = None


@dataclass(frozen=True)
class ConstraintArc:
    pin: str
    related_pin: str
    timing_type: str
    criterion: str
    when: str = None


@dataclass(frozen=True)
class Activity:
    """Stress profile of a cell. The clock is high for the duty share of each period; every data input
    takes its next value at the falling clock edge, with a probability of being 1 and a probability of
    changing in a cycle (its activity); fixed inputs hold one level."""
    clock: str
    duty: float
    data: dict
    fixed: dict = field(default_factory=dict)

    def with_duty(self, duty):
        return Activity(self.clock, duty, dict(self.data), dict(self.fixed))


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    clock: str
    state: dict
    functions: dict
    delay_arcs: list
    constraint_arcs: list
    grids: dict = field(default_factory=dict)

    @property
    def full_name(self):
        return kit.full_name(self.name)

    @property
    def ports(self):
        return self.inputs + self.outputs

    def arc_groups(self):
        """Make targets of a cell: its delay tables and the constraint tables of each pin."""
        groups = ["delay"] if self.delay_arcs else []
        for arc in self.constraint_arcs:
            name = f"{arc.timing_type.split('_')[0]}_{arc.pin}"
            if name not in groups:
                groups.append(name)
        return groups


# Pass criteria of the constraint searches
PUSHOUT = "pushout"          # capture, with clock-to-output at most 10% above relaxed
PUSHOUT_LIMIT = 0.10
# an output within this share of the swing from a rail has settled there
SETTLED_SHARE = 0.10

CATALOGUE = {
    "dfxtp_1": Cell(
        name="dfxtp_1",
        inputs=["CLK", "D"],
        outputs=["Q"],
        clock="CLK",
        state={"kind": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": "D",
               "clear": None, "preset": None},
        functions={"Q": "IQ"},
        delay_arcs=[DelayArc("Q", "CLK", "rising_edge", "non_unate")],
        constraint_arcs=[
            ConstraintArc("D", "CLK", "setup_rising", PUSHOUT),
            ConstraintArc("D", "CLK", "hold_rising", PUSHOUT),
        ],
        # Start grids: the 5 by 5 grid with the points that refinement at the fresh corner added
        # (2026-12-19); the check round still runs on every fresh build.
        grids={
            "delay": ([0.01, 0.04, 0.15, 0.325, 0.5, 1.0, 1.5], [0.0005, 0.002, 0.005, 0.008, 0.03, 0.12]),
            "setup_D": ([0.01, 0.04, 0.095, 0.15, 0.2375, 0.325, 0.5, 0.75, 1.0, 1.5],
                        [0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.25, 1.5]),
            "hold_D": ([0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.5],
                       [0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.5]),
        },
    ),
}


def cell(name):
    short = kit.short_name(name)
    if short not in CATALOGUE:
        raise CatalogueError(f"cell {name} is not in the catalogue (known: {', '.join(sorted(CATALOGUE))})")
    return CATALOGUE[short]


# Stress profiles of every cell of the specification and of the path set. Data inputs are at
# probability 0.5 and activity 0.5, and the functional mode holds reset off, scan off and the enable on.
# A combinational cell has no clock, and its inputs change once a cycle.
DATA = (0.5, 0.5)
ACTIVITY = {
    "dfxtp_1": Activity("CLK", 0.5, {"D": DATA}),
    "dfrtp_4": Activity("CLK", 0.5, {"D": DATA}, {"RESET_B": 1}),
    "sdfxtp_1": Activity("CLK", 0.5, {"D": DATA, "SCD": DATA}, {"SCE": 0}),
    "edfxtp_1": Activity("CLK", 0.5, {"D": DATA}, {"DE": 1}),
    "dlxtn_2": Activity("GATE_N", 0.5, {"D": DATA}),
    "dlclkp_2": Activity("CLK", 0.5, {"GATE": DATA}),
    "inv_1": Activity(None, 0.5, {"A": DATA}),
    "buf_1": Activity(None, 0.5, {"A": DATA}),
    "nand2_1": Activity(None, 0.5, {"A": DATA, "B": DATA}),
    "nor2_1": Activity(None, 0.5, {"A": DATA, "B": DATA}),
    "xor2_1": Activity(None, 0.5, {"A": DATA, "B": DATA}),
    "xnor2_1": Activity(None, 0.5, {"A": DATA, "B": DATA}),
}


def activity(name):
    short = kit.short_name(name)
    if short not in ACTIVITY:
        raise CatalogueError(f"cell {name} has no stress profile (known: {', '.join(sorted(ACTIVITY))})")
    return ACTIVITY[short]
