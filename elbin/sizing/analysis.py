import math

import numpy as np

LOW_FREQUENCY_MARGIN = 30              # the sweep must start this far below the corner
FLAT_TOLERANCE = 0.01                  # gain change over the first step of the sweep


class AnalysisError(ValueError):
    pass


def corner_frequency(frequency, gain):
    """-3 dB frequency of a lowpass gain, by log-log interpolation at the first crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.shape != gain.shape or len(frequency) < 3:
        raise AnalysisError("frequency and gain do not form a sweep")
    if np.any(~np.isfinite(gain)) or np.any(gain <= 0) or np.any(frequency <= 0):
        raise AnalysisError("gain or frequency not positive")
    order = np.argsort(frequency, kind="stable")
    frequency, gain = frequency[order], gain[order]
    if np.any(np.diff(frequency) <= 0):
        raise AnalysisError("repeated frequency in the sweep")
    reference = gain[0]
    below = np.nonzero(gain < reference / math.sqrt(2))[0]
    if len(below) == 0:
        raise AnalysisError(f"gain stays within 3 dB up to {frequency[-1]:.3g} Hz")
    k = below[0]
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(gain[k - 1:k + 1])
    target = math.log(reference / math.sqrt(2))
    fc = math.exp(x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    if fc < LOW_FREQUENCY_MARGIN * frequency[0]:
        raise AnalysisError(f"corner {fc:.3g} Hz too close to the sweep start {frequency[0]:.3g} Hz")
    if abs(gain[1] / gain[0] - 1) > FLAT_TOLERANCE:
        raise AnalysisError("gain is not flat at the start of the sweep")
    return fc


def worst_ratio(points):
    """Worst ratio either way of (key, predicted, simulated) points.

    Returns the ratio (at least 1), the key of the worst point and predicted/simulated
    there. Ties go to the smallest key, so the order of the points does not matter.
    """
    points = list(points)
    if not points:
        raise AnalysisError("no points to compare")
    scored = []
    for key, predicted, simulated in points:
        if not (predicted > 0 and simulated > 0 and math.isfinite(predicted) and math.isfinite(simulated)):
            raise AnalysisError(f"point {key}: {predicted} against {simulated}")
        ratio = predicted / simulated
        scored.append((max(ratio, 1 / ratio), key, ratio))
    worst = max(score for score, _, _ in scored)
    key, ratio = min((key, ratio) for score, key, ratio in scored if score == worst)
    return worst, key, ratio


def bias_for_corner(points, target):
    """Bias that gives the target corner, by log-log interpolation in (bias, fc) points.

    Fails when the target lies outside the simulated range rather than clipping.
    """
    points = sorted(points)
    if len(points) < 2:
        raise AnalysisError("fewer than two bias points")
    biases = [bias for bias, _ in points]
    if len(set(biases)) != len(biases):
        raise AnalysisError("repeated bias")
    for (b0, f0), (b1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            share = math.log(target / f0) / math.log(f1 / f0)
            return math.exp(math.log(b0) + share * math.log(b1 / b0))
    raise AnalysisError(f"{target:g} Hz lies outside {points[0][1]:.3g} Hz to {points[-1][1]:.3g} Hz")
