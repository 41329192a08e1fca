# ------------------------------------------------------------------------------
# muthra/margin.py   threshold-node margins against the reading inverter
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass


class MarginError(ValueError):
    pass


@dataclass(frozen=True)
class Margin:
    node: str
    high: float
    low: float
    lowest_one: tuple
    highest_zero: tuple
    switch_high: tuple
    switch_low: tuple

    @property
    def gap(self):
        return self.high + self.low

    @property
    def worst(self):
        return min(self.high, self.low)


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MarginError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise MarginError(f"{what}: {value} is not finite")
    return float(value)


def node_margin(node, levels, expected, switches, supply):
    """Margins of one node.

    levels: state -> node level (V); expected: state -> 0 or 1, the value the
    node must read; switches: reader -> switching point (V); supply: VDD.
    """
    supply = _finite(supply, f"{node} supply")
    if supply <= 0:
        raise MarginError(f"{node}: supply {supply} V")
    if not expected:
        raise MarginError(f"{node}: no state given")
    if set(expected.values()) != {0, 1}:
        raise MarginError(f"{node}: states must hold both a 0 and a 1")
    if not switches:
        raise MarginError(f"{node}: no reading inverter")

    missing = sorted(set(expected) - set(levels))
    if missing:
        raise MarginError(f"{node}: no level for state {', '.join(missing)}")
    extra = sorted(set(levels) - set(expected))
    if extra:
        raise MarginError(f"{node}: level for unknown state {', '.join(extra)}")

    ones = []
    zeros = []
    for state, value in expected.items():
        level = _finite(levels[state], f"{node} state {state}")
        if not -0.1 * supply <= level <= 1.1 * supply:
            raise MarginError(f"{node} state {state}: level {level} V outside the supply")
        (ones if value == 1 else zeros).append((level, state))

    points = []
    for reader, value in switches.items():
        value = _finite(value, f"{node} reader {reader}")
        if not 0 < value < supply:
            raise MarginError(
                f"{node} reader {reader}: switching point {value} V outside 0 to {supply} V")
        points.append((value, reader))

    lowest_one = min(ones)
    highest_zero = max(zeros)
    switch_high = max(points)
    switch_low = min(points)
    return Margin(
        node=node,
        high=lowest_one[0] - switch_high[0],
        low=switch_low[0] - highest_zero[0],
        lowest_one=(lowest_one[1], lowest_one[0]),
        highest_zero=(highest_zero[1], highest_zero[0]),
        switch_high=(switch_high[1], switch_high[0]),
        switch_low=(switch_low[1], switch_low[0]),
    )


def worst(margins):
    """Least of the high and low margins over a list of Margin."""
    margins = list(margins)
    if not margins:
        raise MarginError("no margin given")
    return min(margin.worst for margin in margins)
