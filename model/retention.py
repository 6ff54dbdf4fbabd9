# ==============================================================================
# retention.py : hold margin against cell supply, bit and array fail
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .probability import fail_probability, log10_array_fail

ARRAYS = {"128": 128, "512": 512, "64k": 65536}


@dataclass
class HoldPoint:
    cell_supply: float
    snm_mean: float
    snm_sigma: float
    samples: int

    @property
    def log10_bit_fail(self):
        """A cell loses its bit when its SNM, drawn from N(mean, sigma), is below zero."""
        return fail_probability(self.snm_mean, self.snm_sigma)

    def log10_array_fail(self, bits):
        return log10_array_fail(self.log10_bit_fail, bits)


def hold_point(cell_supply, snms):
    snms = np.asarray(snms, dtype=float)
    if snms.size < 10 or not np.all(np.isfinite(snms)):
        raise ValueError(f"{snms.size} SNM samples at {cell_supply} V")
    return HoldPoint(cell_supply, float(np.mean(snms)), float(np.std(snms, ddof=1)), int(snms.size))


def log10_bit_fail_at(points, supply):
    """Bit fail at any supply, from SNM mean and sigma taken linearly between the grid's points."""
    ordered = sorted(points, key=lambda point: point.cell_supply)
    supplies = [point.cell_supply for point in ordered]
    mean = float(np.interp(supply, supplies, [point.snm_mean for point in ordered]))
    sigma = float(np.interp(supply, supplies, [point.snm_sigma for point in ordered]))
    return fail_probability(mean, sigma)


def log10_bank_fail(points, vdd, vvss_mean, vvss_sigma, bits, span=40.0, steps=1601):
    """Array fail with VVSS drawn once for the whole array, N(vvss_mean, vvss_sigma).

    Every bit of an array shares its VVSS, so the array fails with
    E[1 - (1 - p_bit(VDD - VVSS))^N] over the VVSS distribution. The sum runs
    in log10 over +-40 sigma, since a far tail of VVSS that empties the cells
    can outweigh the cells' own tail at the mean.
    """
    if vvss_sigma < 0 or not np.isfinite(vvss_sigma):
        raise ValueError(f"VVSS sigma {vvss_sigma}")
    if vvss_sigma == 0:
        return log10_array_fail(log10_bit_fail_at(points, vdd - vvss_mean), bits)
    u = np.linspace(-span, span, steps)
    density = -u * u / 2 * np.log10(np.e) - np.log10(np.sqrt(2 * np.pi)) + np.log10(u[1] - u[0])
    terms = np.array([log10_array_fail(log10_bit_fail_at(points, vdd - (vvss_mean + x * vvss_sigma)), bits)
                      for x in u]) + density
    top = terms.max()
    return float(top + np.log10(np.sum(10.0 ** (terms - top))))


def supply_grid(vdd, retention_supply, floor=0.2):
    """Active supply, the retention point, and fixed steps below it down to the floor."""
    steps = [1.0, 0.8, 0.6, 0.5, 0.4, 0.3, 0.25, 0.2]
    grid = [vdd, retention_supply] + [s for s in steps if floor <= s < retention_supply - 0.02]
    return sorted(set(round(s, 6) for s in grid), reverse=True)
