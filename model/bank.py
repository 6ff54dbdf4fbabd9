# ==============================================================================
# bank.py : model command bench, retention fail of the 64-word bank
# ==============================================================================

import sys

import numpy as np

from . import retention
from .bench import hold_points, say
from .spice import BENCH, Corner, SimulationError, figures, need, run

DECKS = BENCH / "model"
BANK_BITS = 512
VVSS_SAMPLES = 10


def bank_retention_point(corner):
    """VVSS and current of the whole bank core at its DC retention point, no mismatch."""
    _, log = run(BENCH / "bank_sleep.sp", corner, "bank_retention_point")
    errors, vvss, current = need(figures(log), "retention_errors", "vvss_mv", "i_sleep_na",
                                 where="bank_retention_point")
    if errors != 0:
        raise SimulationError(f"bank_retention_point: {errors:g} storage nodes off their rails")
    return vvss * 1e-3, current * 1e-9


def footer_point(corner, seed=None):
    """VVSS of the bank footer and 512 schematic bitcells, with mismatch when seeded."""
    name = "bank_hold" if seed is None else f"bank_hold_{seed}"
    _, log = run(DECKS / "bank_hold.sp", corner, name, mismatch=seed is not None, seed=seed)
    errors, vvss = need(figures(log), "retention_errors", "vvss_mv", where=name)
    if errors != 0:
        raise SimulationError(f"{name}: {errors:g} storage nodes off their rails")
    return vvss * 1e-3


def main():
    corner = Corner.from_environment()

    # the bank's own retention point sets the mean of VVSS
    vvss, current = bank_retention_point(corner)

    # The spread comes from the footer and array alone, with mismatch: their
    # samples' deviations from their own nominal point are added to the bank's.
    nominal = footer_point(corner)
    samples = np.array([footer_point(corner, seed) for seed in range(1, VVSS_SAMPLES + 1)])
    shift = float(np.mean(samples)) - nominal
    sigma = float(np.std(samples, ddof=1))
    mean = vvss + shift

    supply = corner.vdd - vvss
    points = hold_points(corner, retention.supply_grid(corner.vdd, supply))
    at_retention = min(points, key=lambda point: abs(point.cell_supply - supply))
    bank = retention.log10_bank_fail(points, corner.vdd, mean, sigma, BANK_BITS)

    say("i_sleep_na", current * 1e9)
    say("vvss_mv", vvss * 1e3)
    say("vvss_footer_nominal_mv", nominal * 1e3)
    say("vvss_shift_mv", shift * 1e3)
    say("vvss_sigma_mv", sigma * 1e3)
    say("retention_supply_mv", supply * 1e3)
    say("snm_mean_mv", at_retention.snm_mean * 1e3)
    say("snm_sigma_mv", at_retention.snm_sigma * 1e3)
    say("bit_fail_log10", at_retention.log10_bit_fail)
    say("bank_fail_nines", -bank)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
