# ==============================================================================
# probability.py : Gaussian tails and array failure
# ==============================================================================

import math

LOG10_E = math.log10(math.e)


def gaussian_tail(z):
    """P(X > mean + z sigma) of a normal variable, Q(z)."""
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def log10_gaussian_tail(z):
    """log10 Q(z), past the point where Q(z) underflows a double.

    Beyond z = 30 the asymptotic series of the complementary error function
    is used, which is exact there to better than one part in 1e6.
    """
    if z < 30.0:
        return math.log10(gaussian_tail(z))
    series = 1.0 - 1.0 / z**2 + 3.0 / z**4 - 15.0 / z**6
    return (-z * z / 2.0 - math.log(z * math.sqrt(2.0 * math.pi)) + math.log(series)) * LOG10_E


def array_fail(p_bit, bits):
    """An array fails when any one of its bits does: 1 - (1 - p)^N."""
    if not 0.0 <= p_bit <= 1.0:
        raise ValueError(f"bit-fail probability {p_bit} outside 0..1")
    if bits < 1:
        raise ValueError(f"array of {bits} bits")
    return -math.expm1(bits * math.log1p(-p_bit))


def log10_array_fail(log10_p_bit, bits):
    """log10 of array_fail, where p is too small for a double."""
    if log10_p_bit > -15.0:
        return math.log10(array_fail(10.0 ** log10_p_bit, bits))
    return log10_p_bit + math.log10(bits)


def fail_probability(mean, sigma):
    """A margin fails below zero: Q(mean / sigma), as log10."""
    if sigma <= 0.0 or not math.isfinite(sigma) or not math.isfinite(mean):
        raise ValueError(f"margin of mean {mean} and sigma {sigma}")
    return log10_gaussian_tail(mean / sigma)
