"""Normal-law figures shared by the sizing study and the Monte Carlo studies."""
import math


def mean_sigma(xs):
    """Mean and sample standard deviation (n - 1) of two or more figures."""
    m = sum(xs) / len(xs)
    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def normal_tail(mean, sigma, low, high):
    """Share of N(mean, sigma) below low or above high (either may be None)."""
    share = 0.0
    if low is not None:
        share += 0.5 * math.erfc((mean - low) / (sigma * math.sqrt(2)))
    if high is not None:
        share += 0.5 * math.erfc((high - mean) / (sigma * math.sqrt(2)))
    return share
