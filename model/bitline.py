# ==============================================================================
# bitline.py : read-bitline levels at the sense instant and margin
# ==============================================================================

from dataclasses import dataclass

import numpy as np

ROWS = 16
STEP = 1e-12


@dataclass
class Bitline:
    """One column's read bitline, with currents into RBL (pull-down positive)."""

    vddp: float
    c_rbl: float              # F, the drawn core's RBL with its devices
    t_read1: float            # s, precharge release to sense instant
    t_read0: float            # s, RWL rise to sense instant
    v_trip: float             # V, sense inverter trip
    rbl: np.ndarray           # V, grid of the currents below
    i_on: np.ndarray          # selected stack, cell holding 0
    i_held: np.ndarray        # selected stack, cell holding 1
    i_off: np.ndarray         # one unselected stack, cell holding 0
    i_sense: np.ndarray       # read sense with precharge off: keeper, precharge leakage

    def current(self, table, v):
        return float(np.interp(v, self.rbl, table))

    def i_keep(self, v):
        """Current that the keeper sources into RBL (the sense's pull-up side)."""
        return -self.current(self.i_sense, v)

    def i_leak(self, v):
        """Read 1: fifteen unselected stacks and the selected stack holding 1."""
        return (ROWS - 1) * self.current(self.i_off, v) + self.current(self.i_held, v)

    def hold_level(self):
        """Highest RBL at or below VDDP at which the keeper carries the read-1 leakage.

        I_keep(V) = I_leak(V) is solved by linear interpolation between the
        grid points that bracket it, so the answer is not held to the grid's
        step. With no such point RBL falls to the foot of the grid.
        """
        self.check_tables()
        below = self.rbl[self.rbl < self.vddp][::-1]
        levels = np.concatenate([[self.vddp], below])
        surplus = np.array([self.i_keep(v) - self.i_leak(v) for v in levels])
        held = np.flatnonzero(surplus >= 0)
        if held.size == 0:
            return float(levels[-1])
        k = held[0]
        if k == 0:
            return float(self.vddp)
        upper, lower = levels[k - 1], levels[k]
        return float(upper + (lower - upper) * surplus[k - 1] / (surplus[k - 1] - surplus[k]))

    def check_tables(self):
        """The current tables must be finite, on one rising grid that spans VDDP."""
        tables = (self.i_on, self.i_held, self.i_off, self.i_sense)
        if any(np.shape(table) != np.shape(self.rbl) for table in tables):
            raise ValueError("current tables and RBL grid differ in length")
        if not all(np.all(np.isfinite(table)) for table in (self.rbl,) + tables):
            raise ValueError("current table holds a value that is not a number")
        if self.rbl.size < 2 or np.any(np.diff(self.rbl) <= 0):
            raise ValueError("RBL grid does not rise")
        if not self.rbl[0] <= self.vddp <= self.rbl[-1]:
            raise ValueError(f"RBL grid {self.rbl[0]:g} to {self.rbl[-1]:g} V does not span VDDP")

    def read1_level(self):
        """VDDP - (I_leak - I_keep) t_s / C_RBL, clamped at the keeper's hold point."""
        droop = (self.i_leak(self.vddp) - self.i_keep(self.vddp)) * self.t_read1 / self.c_rbl
        return max(self.vddp - droop, self.hold_level())

    def read0_level(self):
        """C_RBL dV/dt = -(I_on + 15 I_off - I_keep), from VDDP over RWL rise to sense."""
        v = self.vddp
        for _ in range(int(round(self.t_read0 / STEP))):
            pull = self.current(self.i_on, v) + (ROWS - 1) * self.current(self.i_off, v) - self.i_keep(v)
            v = max(v - pull * STEP / self.c_rbl, 0.0)
        return v

    def margins(self):
        read1 = self.read1_level() - self.v_trip
        read0 = self.v_trip - self.read0_level()
        return read1, read0

    def margin(self):
        return worst(self.margins())


def worst(values):
    """The smallest of several margins; a missing one is an error, not a pass."""
    values = list(values)
    if not values:
        raise ValueError("no margin to take the worst of")
    for value in values:
        if value is None or not np.isfinite(value):
            raise ValueError(f"margin {value} is not a number")
    return min(values)


def error_pct(model, extracted):
    """Error of a model margin against the transistors' margin, in percent."""
    if not (np.isfinite(model) and np.isfinite(extracted)) or extracted == 0:
        raise ValueError(f"no error of {model} against {extracted}")
    return float(abs(model - extracted) / abs(extracted) * 100)


def trip_point(rbl, so, vddp):
    """RBL at which the sense output crosses VDDP / 2, falling as RBL rises."""
    half = vddp / 2
    above = np.flatnonzero((so[:-1] >= half) & (so[1:] < half))
    if above.size != 1:
        raise ValueError(f"sense output crosses VDDP/2 {above.size} times")
    k = above[0]
    return float(rbl[k] + (half - so[k]) * (rbl[k + 1] - rbl[k]) / (so[k + 1] - so[k]))


def capacitance(time, rbl, i_test, t_start, t_ramp, pull, v_from, v_to):
    """C = integral of (I_test + I_column) dt / swing, from v_from down to v_to.

    pull(v) is the column's own current out of RBL with the keeper off, from
    the model's tables.
    """
    inside = np.flatnonzero((rbl <= v_from) & (rbl >= v_to) & (time > t_start))
    if inside.size < 10:
        raise ValueError("too few samples between the capacitance levels")
    t = time[inside[0]:inside[-1] + 1]
    v = rbl[inside[0]:inside[-1] + 1]
    source = i_test * np.clip((t - t_start) / t_ramp, 0.0, 1.0)
    column = np.array([pull(x) for x in v])
    charge = np.trapezoid(source + column, t)
    return float(charge / (v[0] - v[-1]))
