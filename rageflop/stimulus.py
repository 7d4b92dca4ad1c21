"""Piecewise-linear input ramps placed by their 50% points."""
from dataclasses import dataclass


class StimulusError(ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing, as the library header states them."""
    delay: float = 0.5
    slew_lower: float = 0.2
    slew_upper: float = 0.8
    slew_derate: float = 1.0

    @classmethod
    def from_header(cls, header):
        """Benches measure one delay threshold and one slew band, so the header must give them once."""
        values = header.thresholds
        groups = {
            "delay": ("input_threshold_pct_rise", "input_threshold_pct_fall",
                      "output_threshold_pct_rise", "output_threshold_pct_fall"),
            "slew_lower": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
            "slew_upper": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"),
        }
        shares = {}
        for field_name, names in groups.items():
            found = {values[name] for name in names}
            if len(found) != 1:
                raise StimulusError(f"header thresholds {', '.join(names)} differ ({sorted(found)}); "
                                    f"the benches need them equal")
            shares[field_name] = found.pop() / 100
        return cls(slew_derate=header.slew_derate_from_library, **shares)

    def ramp(self, slew):
        """Full 0-to-100% time of a straight ramp with the given table slew."""
        if slew <= 0:
            raise StimulusError(f"slew {slew} must be positive")
        return slew * self.slew_derate / (self.slew_upper - self.slew_lower)


class Waveform:
    def __init__(self, initial, vdd, thresholds):
        self.vdd = vdd
        self.thresholds = thresholds
        self.points = [(0.0, initial * vdd)]
        self.level = initial
        self.edges = []

    def edge(self, time, value, slew):
        """Ramp to value whose delay-threshold crossing is at time."""
        if value == self.level:
            raise StimulusError(f"edge at {time:.4g} s does not change the level")
        ramp = self.thresholds.ramp(slew)
        start = time - self.thresholds.delay * ramp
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


def kit_thresholds():
    from . import kit, liberty
    return Thresholds.from_header(liberty.read_header(kit.tt_liberty()))
