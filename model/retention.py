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


def supply_grid(vdd, retention_supply, floor=0.2):
    """Active supply, the retention point, and fixed steps below it down to the floor."""
    steps = [1.0, 0.8, 0.6, 0.5, 0.4, 0.3, 0.25, 0.2]
    grid = [vdd, retention_supply] + [s for s in steps if floor <= s < retention_supply - 0.02]
    return sorted(set(round(s, 6) for s in grid), reverse=True)
