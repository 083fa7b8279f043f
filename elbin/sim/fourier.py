import math

import numpy as np


class DistortionError(ValueError):
    pass


def harmonic_distortion(samples, periods, harmonics=9):
    """THD of uniformly sampled whole periods, and the mean and the fundamental amplitude."""
    samples = np.asarray(samples, dtype=float)
    if periods < 1 or len(samples) < 4 * harmonics * periods:
        raise DistortionError("too few samples for the harmonics asked for")
    if len(samples) % periods:
        raise DistortionError(f"{len(samples)} samples do not hold {periods} whole periods")
    spectrum = np.fft.rfft(samples) / len(samples)
    fundamental = abs(spectrum[periods])
    if fundamental == 0:
        raise DistortionError("no fundamental")
    higher = [abs(spectrum[h * periods]) for h in range(2, harmonics + 1)]
    return math.sqrt(sum(a * a for a in higher)) / fundamental, samples.mean(), 2 * fundamental
