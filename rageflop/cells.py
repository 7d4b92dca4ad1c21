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
    activity: dict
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
        activity={"clock_duty": 0.5, "D": (0.5, 0.5)},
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
