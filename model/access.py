# ==============================================================================
# access.py : access time spread and the chance of missing its limit
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from .probability import fail_probability, log10_array_fail

LIMIT = 5e-9


def crossing(time, wave, level, rising, after=0.0):
    """First time after `after` that the wave crosses the level in one sense."""
    above = wave >= level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
    found = found[time[found] >= after]
    if found.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} V")
    k = found[0]
    return float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k]))


@dataclass
class Access:
    mean: float
    sigma: float
    samples: int

    @property
    def log10_miss(self):
        """A read misses when its access time, N(mean, sigma), passes the limit."""
        return fail_probability(LIMIT - self.mean, self.sigma)

    def log10_array_miss(self, bits):
        return log10_array_fail(self.log10_miss, bits)


def access_times(time, wordline, outputs, vdd, after):
    """RWL rise to each Q fall, at half the supply; NaN where Q never falls."""
    start = crossing(time, wordline, vdd / 2, True, after)
    times = []
    for q in outputs.T:
        try:
            times.append(crossing(time, q, vdd / 2, False, start) - start)
        except ValueError:
            times.append(float("nan"))
    return np.array(times)


def spread(times):
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{np.count_nonzero(~np.isfinite(times))} columns never read")
    if times.size < 10:
        raise ValueError(f"{times.size} access times")
    return Access(float(np.mean(times)), float(np.std(times, ddof=1)), int(times.size))
