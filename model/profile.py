# ---------------------------------------------------------------------------
# profile.py  A figure against temperature from a sweep
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy


@dataclass(frozen=True)
class Profile:
    """Values at the sweep's temperatures, linear between them and held
    beyond its ends."""
    temps: tuple
    values: tuple
    geometric: bool = False

    def __post_init__(self):
        if len(self.temps) != len(self.values) or len(self.temps) < 2:
            raise ValueError("a profile needs at least two temperatures, each with one value")
        if any(high <= low for low, high in zip(self.temps, self.temps[1:])):
            raise ValueError("a profile's temperatures must rise")

    def at(self, temp_c):
        """A geometric profile, such as a leakage current, is interpolated
        in its logarithm between two points of one sign."""
        linear = float(numpy.interp(temp_c, self.temps, self.values))
        if not self.geometric or temp_c <= self.temps[0] or temp_c >= self.temps[-1]:
            return linear
        high = int(numpy.searchsorted(self.temps, temp_c))
        low_value, high_value = self.values[high - 1], self.values[high]
        if low_value * high_value <= 0:
            return linear
        share = (temp_c - self.temps[high - 1]) / (self.temps[high] - self.temps[high - 1])
        return low_value * (high_value / low_value) ** share

    def with_point(self, temp_c, value):
        """The profile with (temp_c, value) put in, replacing a point at that temperature."""
        points = {temp: number for temp, number in zip(self.temps, self.values)}
        points[temp_c] = value
        temps = sorted(points)
        return Profile(tuple(temps), tuple(points[temp] for temp in temps), self.geometric)

    def shifted(self, delta):
        return Profile(self.temps, tuple(number + delta for number in self.values), self.geometric)


def at(figure, temp_c):
    """A profile's value at temp_c, or a plain number as it is."""
    return figure.at(temp_c) if isinstance(figure, Profile) else figure
