"""Normal-law figures shared by the sizing study and the Monte Carlo studies."""
import math


def normal_tail(mean, sigma, low, high):
    """Share of N(mean, sigma) below low or above high (either may be None)."""
    share = 0.0
    if low is not None:
        share += 0.5 * math.erfc((mean - low) / (sigma * math.sqrt(2)))
    if high is not None:
        share += 0.5 * math.erfc((high - mean) / (sigma * math.sqrt(2)))
    return share
