"""Error and noise model of the LO frequency doubler."""

import math


# PHASE NOISE

def doubled_phase_noise_dbc(lo_dbc, floor_dbc=None):
    """Output SSB phase noise from the LO's and the circuit's own additive floor, both in dBc/Hz.

    Doubling doubles the phase deviation, so the LO's phase noise rises by 20*log10(2) = 6.02 dB.
    The floor is the circuit's additive noise from .noise, which misses the noise that the squaring
    folds onto the carrier, so the sum is a lower bound.
    """
    doubled = lo_dbc + 20 * math.log10(2)
    if floor_dbc is None:
        return doubled
    return 10 * math.log10(10 ** (doubled / 10) + 10 ** (floor_dbc / 10))
