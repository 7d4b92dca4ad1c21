"""Switch-level evaluation of a cell's transistor netlist."""

POWER = "VPWR"
GROUND = "VGND"
MAX_SWEEPS = 100


class SwitchError(RuntimeError):
    pass


class SwitchLevel:
    """A pMOS conducts with its gate at 0 and an nMOS with its gate at 1. A node that conducts to one
    rail takes its value, a node that conducts to neither keeps its value, and both rails are an error."""

    def __init__(self, subcircuit):
        self.subcircuit = subcircuit
        self.devices = [(device.is_pmos, device.gate, device.drain, device.source) for device in subcircuit.devices]
        nets = set()
        for _, gate, drain, source in self.devices:
            nets.update((gate, drain, source))
        for rail in (POWER, GROUND):
            if rail not in nets:
                raise SwitchError(f"{subcircuit.name}: no device touches {rail}")
        self.nets = sorted(nets)

    def _conducting(self, values):
        edges = {}
        for is_pmos, gate, drain, source in self.devices:
            level = values.get(gate)
            if level is None:
                continue
            if (is_pmos and level == 0) or (not is_pmos and level == 1):
                edges.setdefault(drain, set()).add(source)
                edges.setdefault(source, set()).add(drain)
        return edges

    def settle(self, inputs, previous=None, label=""):
        """Node values after the inputs are applied, starting from previous values (None is unknown).

        Rails and inputs are the drivers: a node takes the value of every driver it conducts to."""
        for pin in inputs:
            if pin not in self.subcircuit.ports:
                raise SwitchError(f"{self.subcircuit.name}: {pin} is not a port")
        drivers = dict(inputs)
        drivers[POWER], drivers[GROUND] = 1, 0
        values = {net: None for net in self.nets}
        values.update(previous or {})
        values.update(drivers)

        # A node that meets both rails while gates still hold their old levels is unknown for the
        # moment; only a fight that lasts into the settled state is an error.
        for _ in range(MAX_SWEEPS):
            edges = self._conducting(values)
            changed = False
            fights = []
            for net in self.nets:
                if net in drivers:
                    continue
                reached = self._drivers(edges, net, drivers)
                if len(reached) > 1:
                    fights.append(net)
                    level = None
                else:
                    level = reached.pop() if reached else values[net]
                if level != values[net]:
                    values[net] = level
                    changed = True
            if not changed:
                if fights:
                    raise SwitchError(f"{self.subcircuit.name}: node {fights[0]} is driven to both rails with "
                                      f"inputs {label or inputs}")
                return values
        raise SwitchError(f"{self.subcircuit.name}: no stable state within {MAX_SWEEPS} sweeps with inputs "
                          f"{label or inputs}")

    @staticmethod
    def _drivers(edges, start, drivers):
        seen = {start}
        frontier = [start]
        levels = set()
        while frontier:
            net = frontier.pop()
            for other in edges.get(net, ()):
                if other in seen:
                    continue
                seen.add(other)
                if other in drivers:
                    levels.add(drivers[other])
                else:
                    frontier.append(other)
        return levels

    def floating(self, values, inputs):
        """Nets that conduct to no rail and no input under these node values."""
        drivers = dict(inputs)
        drivers[POWER], drivers[GROUND] = 1, 0
        edges = self._conducting(values)
        return [net for net in self.nets if net not in drivers and not self._drivers(edges, net, drivers)]

    def sequence(self, steps, label=""):
        """Apply input steps in turn, each a dict of port levels, from unknown node values."""
        values = {}
        for step in steps:
            values = self.settle(step, values, label)
        return values
