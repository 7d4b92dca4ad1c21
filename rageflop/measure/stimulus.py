"""Piecewise-linear input ramps placed by their delay-threshold crossings."""
import math
from dataclasses import dataclass, fields

EDGES = ("rise", "fall")

HEADER_NAMES = {
    "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise", "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise", "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


class StimulusError(ValueError):
    pass


def _edge(edge):
    if edge not in EDGES:
        raise StimulusError(f"edge {edge!r} is neither rise nor fall")
    return edge


def crossing_part(edge, share):
    """Part of a full ramp that has passed when it crosses the given share of the swing."""
    return share if _edge(edge) == "rise" else 1 - share


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing for each edge, and the slew derate, as the library header states them."""
    input_rise: float = 0.5
    input_fall: float = 0.5
    output_rise: float = 0.5
    output_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_lower_fall: float = 0.2
    slew_upper_rise: float = 0.8
    slew_upper_fall: float = 0.8
    slew_derate: float = 1.0

    def __post_init__(self):
        for item in fields(self):
            if not _real(getattr(self, item.name)):
                raise StimulusError(f"threshold {item.name} is not a number: {getattr(self, item.name)!r}")
        for edge in EDGES:
            for kind in ("input", "output"):
                share = getattr(self, f"{kind}_{edge}")
                if not 0 < share < 1:
                    raise StimulusError(f"{kind} threshold for {edge} is {share:.4g} of the swing, "
                                        f"it must lie strictly between the rails")
            lower, upper = self.slew_band(edge)
            if not 0 < lower < upper < 1:
                raise StimulusError(f"slew thresholds for {edge} are {lower:.4g} and {upper:.4g} of the swing, "
                                    f"the lower must sit below the upper, strictly between the rails")
        if not 0 < self.slew_derate <= 1:
            raise StimulusError(f"slew derate {self.slew_derate:.4g} must lie above 0 and at most 1")

    @classmethod
    def from_header(cls, header):
        values = header.thresholds
        shares = {}
        for field_name, name in HEADER_NAMES.items():
            if name not in values:
                raise StimulusError(f"header threshold {name} is missing")
            if not _real(values[name]):
                raise StimulusError(f"header threshold {name} is not a number: {values[name]!r}")
            shares[field_name] = values[name] / 100
        return cls(slew_derate=header.slew_derate_from_library, **shares)

    def input(self, edge):
        return getattr(self, f"input_{_edge(edge)}")

    def output(self, edge):
        return getattr(self, f"output_{_edge(edge)}")

    def slew_band(self, edge):
        return getattr(self, f"slew_lower_{_edge(edge)}"), getattr(self, f"slew_upper_{_edge(edge)}")

    def ramp(self, slew, edge):
        """Full 0-to-100% time of a straight ramp of the given edge and table slew.

        Its time between the slew thresholds is the table slew times the derate."""
        if slew <= 0:
            raise StimulusError(f"slew {slew} must be positive")
        lower, upper = self.slew_band(edge)
        return slew * self.slew_derate / (upper - lower)

    def placement(self, slew, edge):
        """Full ramp of an input edge and the part of it before its delay-threshold crossing."""
        ramp = self.ramp(slew, edge)
        return ramp, crossing_part(edge, self.input(edge)) * ramp

    def table_transition(self, measured):
        """Table value of an output transition measured between the slew thresholds."""
        return measured / self.slew_derate


class Waveform:
    def __init__(self, initial, vdd, thresholds):
        self.vdd = vdd
        self.thresholds = thresholds
        self.points = [(0.0, initial * vdd)]
        self.level = initial
        self.edges = []

    def edge(self, time, value, slew):
        """Ramp to value whose input-threshold crossing is at time."""
        if value == self.level:
            raise StimulusError(f"edge at {time:.4g} s does not change the level")
        ramp, lead = self.thresholds.placement(slew, "rise" if value > self.level else "fall")
        start = time - lead
        end = start + ramp
        if start <= self.points[-1][0]:
            raise StimulusError(f"edge at {time:.4g} s starts at {start:.4g} s, before the previous one ends")
        self.points.append((start, self.level * self.vdd))
        self.points.append((end, value * self.vdd))
        self.edges.append((start, time, end, value))
        self.level = value
        return start, end

    def pwl(self):
        return " ".join(f"{time:.6e} {volts:g}" for time, volts in self.points)

