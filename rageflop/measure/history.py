"""Nodes that float in the state before a constraint's measured edges, and the rail histories that start them."""
import itertools

from ..spice.switch import SwitchError, SwitchLevel
from . import logic

# Every combination of rails is probed up to this many floating islands; the catalogue's states hold
# at most three.
MAX_ISLANDS = 3


class HistoryError(ValueError):
    pass


class Floating:
    """Switch-level states of a cell's constraint probes, replayed in the order of the probe layout."""

    def __init__(self, cell, subcircuit):
        self.cell = cell
        self.model = SwitchLevel(subcircuit)

    def clocked_steps(self, arc, plan, edge, held=False):
        """Input steps up to the measured edges. A flop stores its value at a clock pulse with the load
        levels and the pins move while the clock is high; a held clock stays low. A latch or clock
        gate is open with the measured levels from the start."""
        cell = self.cell
        old, _ = logic.edge_levels(edge)
        before = {**plan.levels, arc.pin: old}
        if cell.state["kind"] != "ff":
            return [{cell.clock: 0, **before}]
        load = dict(plan.load)
        if held:
            return [{cell.clock: 0, **load}, {cell.clock: 0, **before}]
        return [{cell.clock: 0, **load}, {cell.clock: 1, **load}, {cell.clock: 1, **before}, {cell.clock: 0, **before}]

    def islands(self, steps, label):
        """Floating nets after the steps, joined where a conducting device links them, since one
        such net can't be started apart from the other."""
        try:
            values = self.model.sequence(steps, label)
        except SwitchError as error:
            raise HistoryError(f"{self.cell.full_name} {label}: {error}") from None
        floating = self.model.floating(values, steps[-1])
        edges = self.model._conducting(values)
        islands, seen = [], set()
        for net in floating:
            if net in seen:
                continue
            island, frontier = {net}, [net]
            while frontier:
                for other in edges.get(frontier.pop(), ()):
                    if other not in island:
                        island.add(other)
                        frontier.append(other)
            seen |= island
            islands.append(tuple(sorted(island)))
        return tuple(islands)

    def clocked(self, arc, plan, edge, held=False):
        """Floating islands before the measured edges of one stored value and side state."""
        label = f"{arc.group} {edge}, stored {plan.stored}, side {plan.side}" + (", clock held" if held else "")
        return self.islands(self.clocked_steps(arc, plan, edge, held), label)


def histories(islands):
    """Every rail combination of the islands, as ((island, level), ...) tuples."""
    if len(islands) > MAX_ISLANDS:
        names = ", ".join(" and ".join(island) for island in islands)
        raise HistoryError(f"{len(islands)} floating islands ({names}); at most {MAX_ISLANDS} are laid out")
    return [tuple(zip(islands, levels)) for levels in itertools.product((0, 1), repeat=len(islands))]


def source_name(node, level):
    """The control source of the switch that starts a node at a rail."""
    text = "".join(character if character.isalnum() else "_" for character in node.lower())
    return f"hist_{text.strip('_')}_{level}"
