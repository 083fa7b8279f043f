import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from elbin.sim import fourier

RTOL = 1e-10
ATOL = 1e-12
SAMPLES = 256                          # a period
STEPS = 50                             # largest integration step, in parts of a period
SETTLED = 1e-6                         # drift of the output from the period before the window to the last, of its swing
HARMONICS = 9


class ModelError(ValueError):
    pass


def checked(name, value, low, high=math.inf, low_included=False):
    """A real parameter inside its range, or a ModelError that names it."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelError(f"{name} = {value!r} is not a number")
    value = float(value)
    above = value >= low if low_included else value > low
    if not (math.isfinite(value) and above and value < high):
        bracket = "[" if low_included else "("
        raise ModelError(f"{name} = {value:g} lies outside {bracket}{low:g}, {high:g})")
    return value


def count(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ModelError(f"{name} = {value!r} is not a whole number")
    if value < low:
        raise ModelError(f"{name} = {value} is below {low}")
    return int(value)


@dataclass(frozen=True)
class Eq15:
    """Eq. 15 with the loading of M_R on the follower: z = (I/I0M)^hM low-passed, divided by 1 + a g."""
    h_m: float
    share: float = 0.0

    def __post_init__(self):
        checked("h_m", self.h_m, 0)
        checked("share", self.share, 0, 1, low_included=True)

    def state(self, drive):
        return drive ** self.h_m

    def slope(self, z, drive):
        """dz/dt in units of the small-signal tau. g = 1 - z_in/z is the share of M_R's swing."""
        z_in = drive ** self.h_m
        return (z_in - z) / (1 + self.share * (1 - z_in / z))

    def output(self, z):
        return z ** (1 / self.h_m)


@dataclass(frozen=True)
class Eq8:
    """Eq. 8 for one input, the basic bulk cell, with x the output current over the mean input."""
    eta: float

    def __post_init__(self):
        checked("eta", self.eta, 0)

    def state(self, drive):
        return drive

    def slope(self, x, drive):
        """dx/dt in units of the small-signal tau of Eq. 8 at the mean input, which is Eq. 9's over eta."""
        return (drive - x ** self.eta * drive ** (1 - self.eta)) / (self.eta * x ** (self.eta - 1))

    def output(self, x):
        return x


def sine(modulation):
    """Input current over its mean, against phase: a sine of the given modulation."""
    checked("modulation", modulation, 0, 1, low_included=True)
    return lambda phase: 1 + modulation * np.sin(phase)


def log_sine(modulation):
    """Input current whose logarithm is a sine of the given amplitude."""
    checked("modulation", modulation, 0, 5, low_included=True)
    return lambda phase: np.exp(modulation * np.sin(phase))


def response(equation, omega_tau, drive, periods, samples=SAMPLES):
    """Input and output at samples a period over whole periods, starting from the state of drive(0)."""
    omega_tau = checked("omega_tau", omega_tau, 0)
    periods = count("periods", periods, 1)
    samples = count("samples", samples, 4 * HARMONICS)
    phase = 2 * math.pi * np.arange(periods * samples) / samples

    def slope(t, y):
        return [equation.slope(y[0], drive(t)) / omega_tau]

    start = float(equation.state(drive(0.0)))
    solution = solve_ivp(slope, (0, 2 * math.pi * periods), [start], t_eval=phase, method="DOP853",
                         rtol=RTOL, atol=ATOL, max_step=2 * math.pi / STEPS)
    if not solution.success or solution.y.shape[1] != len(phase):
        raise ModelError(f"integration failed: {solution.message}")
    state = solution.y[0]
    if not np.all(np.isfinite(state)) or np.any(state <= 0):
        raise ModelError("the state left the positive reals")
    return drive(phase), equation.output(state)


@dataclass(frozen=True)
class Result:
    thd_pct: float
    mean_shift_pct: float              # mean output over mean input, less one
    gain: float                        # fundamental out over in


def distortion(equation, omega_tau=1.0, drive=None, periods=16, analysed=8, samples=SAMPLES):
    """THD, mean shift and gain over the last whole periods, once the run has settled."""
    drive = sine(0.5) if drive is None else drive
    periods = count("periods", periods, 2)
    analysed = count("analysed", analysed, 1)
    if analysed >= periods:
        raise ModelError(f"{analysed} analysed periods leave none of {periods} to settle in")
    source, output = response(equation, omega_tau, drive, periods, samples)
    window = slice((periods - analysed) * samples, None)
    before = output[(periods - analysed - 1) * samples:(periods - analysed) * samples]
    swing = np.ptp(output[window])
    drift = np.max(np.abs(output[-samples:] - before))
    if not swing > 0 or drift > SETTLED * swing:
        raise ModelError(f"not settled after {periods} periods: the output drifts by {drift / swing:.2g} "
                         f"of its swing over the last {analysed + 1}")
    try:
        thd, mean, amplitude = fourier.harmonic_distortion(output[window], analysed, HARMONICS)
        _, mean_in, amplitude_in = fourier.harmonic_distortion(source[window], analysed, HARMONICS)
    except fourier.DistortionError as error:
        raise ModelError(str(error)) from error
    return Result(float(100 * thd), float(100 * (mean / mean_in - 1)), float(amplitude / amplitude_in))
