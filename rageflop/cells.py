"""Cell catalogue: pins, state groups, arcs, constraint criteria and activity."""
from dataclasses import dataclass, field

from . import kit


class CatalogueError(KeyError):
    pass


# A side state holds the other inputs of an arc at fixed levels. In a delay arc TOGGLE marks the input
# that carries the new value into a clocked output (a combinational arc toggles its related pin); in a
# constraint it marks an input held unequal to the stored value, so that a capture changes the output.
TOGGLE = "toggle"


@dataclass(frozen=True)
class DelayArc:
    """One timing group of an output. Its tables keep, point by point, the slowest of its side states."""
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    sides: tuple = ({},)
    when: str = None
    edges: tuple = ("rise", "fall")


@dataclass(frozen=True)
class ConstraintArc:
    """One constraint of an input against its related pin. criteria maps the constrained pin's edge (rise,
    fall) to the pass criterion of its search; side holds the levels of the other inputs, or a tuple of
    such side states where the function allows several, of which the worst counts."""
    pin: str
    related_pin: str
    timing_type: str
    criteria: dict
    side: dict = field(default_factory=dict)
    when: str = None

    @property
    def sides(self):
        return self.side if isinstance(self.side, tuple) else (self.side,)

    @property
    def kind(self):
        return "width" if self.timing_type == "min_pulse_width" else self.timing_type.split("_")[0]

    @property
    def group(self):
        return f"{self.kind}_{self.pin}"

    @property
    def edges(self):
        return tuple(edge for edge in ("rise", "fall") if edge in self.criteria)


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
    # clock-slew rows of a constraint session, by group; a group not named runs its grid in one session
    block_rows: dict = field(default_factory=dict)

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
            if arc.group not in groups:
                groups.append(arc.group)
        return groups

    def constraint_arc(self, group):
        arcs = [arc for arc in self.constraint_arcs if arc.group == group]
        if not arcs:
            raise CatalogueError(f"{self.full_name} has no constraint group {group} "
                                 f"(groups: {', '.join(self.arc_groups())})")
        return arcs[0]


# Pass criteria of the constraint searches
CAPTURE = "capture"          # the output takes the new value, its delay at most 10% above the relaxed one
STILL = "still"              # the output keeps its value: its peak excursion stays under 10% of the swing
PUSHOUT = CAPTURE
PUSHOUT_LIMIT = 0.10
# an output within this share of the swing from a rail has settled there
SETTLED_SHARE = 0.10

BOTH_CAPTURE = {"rise": CAPTURE, "fall": CAPTURE}
CLOCK_GATE_STATE = "L L : - : L, L H : - : H, H - : - : N"


def flop(name, inputs, next_state, data_arcs, clock_side, clear=None, extra_arcs=(), extra_delays=(),
         test_cell=None, grids=None, block_rows=None):
    state = {"kind": "ff", "names": ["IQ", "IQ_N"], "clocked_on": "CLK", "next_state": next_state,
             "clear": clear, "preset": None}
    if test_cell:
        state["test_cell"] = test_cell
    return Cell(
        name=name, inputs=inputs, outputs=["Q"], clock="CLK", state=state, functions={"Q": "IQ"},
        delay_arcs=[DelayArc("Q", "CLK", "rising_edge", "non_unate", clock_side), *extra_delays],
        constraint_arcs=[*data_arcs, *extra_arcs,
                         ConstraintArc("CLK", "CLK", "min_pulse_width", BOTH_CAPTURE, clock_side[0])],
        grids=grids or {}, block_rows=block_rows or {})


def setup_hold(pin, side, when=None, related="CLK", criteria=BOTH_CAPTURE, hold_criteria=None):
    return [ConstraintArc(pin, related, "setup_rising", criteria, side, when),
            ConstraintArc(pin, related, "hold_rising", hold_criteria or criteria, side, when)]


def combinational(name, inputs, output, function, arcs):
    """arcs: (related pin, sense, side levels) for every timing group of the output."""
    return Cell(
        name=name, inputs=inputs, outputs=[output], clock=None, state=None, functions={output: function},
        delay_arcs=[DelayArc(output, related, "combinational", sense, (side,)) for related, sense, side in arcs],
        constraint_arcs=[])


CATALOGUE = {
    "dfxtp_1": flop(
        "dfxtp_1", ["CLK", "D"], "D",
        setup_hold("D", {}), ({"D": TOGGLE},),
        # Start grids: the 5 by 5 grid with the points that refinement at the fresh corner added
        # (2026-12-19); the check round still runs on every fresh build.
        grids={
            "delay": ([0.01, 0.04, 0.15, 0.325, 0.5, 1.0, 1.5], [0.0005, 0.002, 0.005, 0.008, 0.03, 0.12]),
            "setup_D": ([0.01, 0.04, 0.095, 0.15, 0.2375, 0.325, 0.5, 0.75, 1.0, 1.5],
                        [0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.25, 1.5]),
            "hold_D": ([0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.5],
                       [0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.5]),
        }),
    "dfrtp_4": flop(
        "dfrtp_4", ["CLK", "D", "RESET_B"], "D",
        setup_hold("D", {"RESET_B": 1}), ({"D": TOGGLE, "RESET_B": 1},), clear="!RESET_B",
        extra_arcs=[
            # recovery: D = 1 is captured as reset lets go; removal: Q, cleared, must stay at 0
            ConstraintArc("RESET_B", "CLK", "recovery_rising", {"rise": CAPTURE}, {"D": 1}),
            ConstraintArc("RESET_B", "CLK", "removal_rising", {"rise": STILL}, {"D": 1}),
            ConstraintArc("RESET_B", "RESET_B", "min_pulse_width", {"fall": CAPTURE}, {"CLK": 0, "D": 1}),
        ],
        extra_delays=[DelayArc("Q", "RESET_B", "clear", "positive_unate",
                               tuple({"CLK": clock, "D": data} for clock in (0, 1) for data in (0, 1)),
                               edges=("fall",))]),
    "sdfxtp_1": flop(
        "sdfxtp_1", ["CLK", "D", "SCD", "SCE"], "(D&!SCE) | (SCD&SCE)",
        [*setup_hold("D", {"SCE": 0, "SCD": 0}, "!SCE"),
         # D at either level moves the SCD setup and hold by up to 17.6 ps (SCD-falling hold at 0.04 ns)
         *setup_hold("SCD", ({"SCE": 1, "D": 0}, {"SCE": 1, "D": 1}), "SCE"),
         # SCE selects between unequal D and SCD, so the selected input decides Q, and either may store
         *setup_hold("SCE", ({"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}))],
        tuple({**select, data: TOGGLE, other: level}
              for select, data, other in (({"SCE": 0}, "D", "SCD"), ({"SCE": 1}, "SCD", "D"))
              for level in (0, 1)),
        test_cell={"next_state": "D", "signal_types": {"SCD": "test_scan_in", "SCE": "test_scan_enable",
                                                        "Q": "test_scan_out"}}),
    "edfxtp_1": flop(
        "edfxtp_1", ["CLK", "D", "DE"], "(D&DE) | (IQ&!DE)",
        # DE falling (setup) and rising (hold) with D unequal to Q leave Q as it was, so Q must keep still
        [*setup_hold("D", {"DE": 1}, "DE"),
         *setup_hold("DE", {"D": TOGGLE}, criteria={"rise": CAPTURE, "fall": STILL},
                     hold_criteria={"rise": STILL, "fall": CAPTURE})],
        ({"D": TOGGLE, "DE": 1},),
        # Start grids: the constraint grids of the fresh build of 2026-12-20 (commit c1a56f4), as the
        # committed SP sample holds them; the check round still runs on every fresh build.
        grids={
            "setup_D": ([0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.5],
                        [0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.25, 1.5]),
            "hold_D": ([0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.5],
                       [0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 1.0, 1.25, 1.5]),
            "setup_DE": ([0.01, 0.04, 0.15, 0.325, 0.5, 0.625, 0.75, 1.0, 1.5],
                         [0.01, 0.04, 0.15, 0.325, 0.335938, 0.346875, 0.36875, 0.4125, 0.5, 0.75, 1.0, 1.125,
                          1.25, 1.5]),
            "hold_DE": ([0.01, 0.04, 0.15, 0.325, 0.5, 0.75, 0.875, 0.9375, 0.96875, 0.976562, 0.984375, 1.0,
                         1.5],
                        [0.01, 0.04, 0.15, 0.325, 0.4125, 0.5, 0.75, 1.0, 1.125, 1.1875, 1.25, 1.5]),
        },
        # three floating islands and two stored values a point make these the library's longest jobs
        block_rows={group: 2 for group in ("setup_D", "hold_D", "setup_DE", "hold_DE")}),
    "dlxtn_2": Cell(
        name="dlxtn_2", inputs=["D", "GATE_N"], outputs=["Q"], clock="GATE_N",
        state={"kind": "latch", "names": ["IQ", "IQ_N"], "enable": "!GATE_N", "data_in": "D",
               "clear": None, "preset": None},
        functions={"Q": "IQ"},
        delay_arcs=[DelayArc("Q", "D", "combinational", "positive_unate", ({"GATE_N": 0},)),
                    DelayArc("Q", "GATE_N", "falling_edge", "non_unate", ({"D": TOGGLE},))],
        # the latch closes on GATE_N rising: a late D must still reach Q (setup), and Q must keep the old
        # value when D changes after it (hold)
        constraint_arcs=[*setup_hold("D", {}, related="GATE_N", hold_criteria={"rise": STILL, "fall": STILL}),
                         ConstraintArc("GATE_N", "GATE_N", "min_pulse_width", {"fall": CAPTURE}, {"D": TOGGLE})]),
    "dlclkp_2": Cell(
        name="dlclkp_2", inputs=["CLK", "GATE"], outputs=["GCLK"], clock="CLK",
        state={"kind": "clock_gate", "integrated": "latch_posedge", "internal": "M0",
               "statetable": ("CLK GATE", "M0", CLOCK_GATE_STATE)},
        functions={"GCLK": "CLK&M0"},
        delay_arcs=[DelayArc("GCLK", "CLK", "combinational", "positive_unate", ({"GATE": 1},))],
        # GATE enables GCLK when it rises before CLK or falls after it, and must leave GCLK low otherwise
        constraint_arcs=[*setup_hold("GATE", {}, criteria={"rise": CAPTURE, "fall": STILL},
                                     hold_criteria={"rise": STILL, "fall": CAPTURE}),
                         # CLK's low pulse must serve either enable: GATE = 1 must reach GCLK at the rise
                         # (a capture), and GATE = 0 must keep GCLK low after it (still)
                         ConstraintArc("CLK", "CLK", "min_pulse_width", {"fall": CAPTURE}, {"GATE": TOGGLE})]),
    "inv_1": combinational("inv_1", ["A"], "Y", "(!A)", [("A", "negative_unate", {})]),
    "buf_1": combinational("buf_1", ["A"], "X", "(A)", [("A", "positive_unate", {})]),
    "nand2_1": combinational("nand2_1", ["A", "B"], "Y", "(!A) | (!B)",
                             [("A", "negative_unate", {"B": 1}), ("B", "negative_unate", {"A": 1})]),
    "nor2_1": combinational("nor2_1", ["A", "B"], "Y", "(!A&!B)",
                            [("A", "negative_unate", {"B": 0}), ("B", "negative_unate", {"A": 0})]),
    "xor2_1": combinational("xor2_1", ["A", "B"], "X", "(A&!B) | (!A&B)",
                            [("A", "positive_unate", {"B": 0}), ("A", "negative_unate", {"B": 1}),
                             ("B", "positive_unate", {"A": 0}), ("B", "negative_unate", {"A": 1})]),
    "xnor2_1": combinational("xnor2_1", ["A", "B"], "Y", "(!A&!B) | (A&B)",
                             [("A", "negative_unate", {"B": 0}), ("A", "positive_unate", {"B": 1}),
                              ("B", "negative_unate", {"A": 0}), ("B", "positive_unate", {"A": 1})]),
}

PATH_SET = ["inv_1", "buf_1", "nand2_1", "nor2_1", "xor2_1", "xnor2_1"]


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
