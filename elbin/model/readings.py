import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from elbin.model import integrate
from elbin.sim import fourier

ETA = 1.4                              # Section IV-A, Eq. 8
H_M = 1.4                              # Section IV-E, Eq. 15
MODULATION = 0.5
# The paper's figures: THD in percent and the mean output over the mean input, less one, in percent.
PAPER_EQ8 = (3.8, -2.0)
PAPER_EQ15 = (4.2, 2.6)
PAPER_EQ11 = (0.3, -0.3)               # Section IV-B, hM = 1.25 and eta = 1.4
PAPER_UNEQUAL = (2.7, 1.9)             # Section IV-E, follower 1.4 and quad 1.3


@dataclass(frozen=True)
class Reading:
    name: str
    result: integrate.Result
    reported: bool = False


@dataclass(frozen=True)
class Pseudovoltage(integrate.Eq15):
    """Eq. 15 with the pseudovoltage z taken as the output in place of the current."""

    def output(self, z):
        return z


def eq8_readings():
    return [
        Reading("corner of Eq. 8 linearised at the mean input, omega tau = 1",
                integrate.distortion(integrate.Eq8(ETA)), reported=True),
        Reading("corner as Eq. 9 prints it, with the further factor eta in tau",
                integrate.distortion(integrate.Eq8(ETA), omega_tau=1 / ETA)),
    ]


def _summed_harmonics(equation, periods=16, analysed=8, samples=integrate.SAMPLES):
    """THD as the plain sum of the harmonic amplitudes, in percent."""
    _, output = integrate.response(equation, 1.0, integrate.sine(MODULATION), periods, samples)
    window = output[(periods - analysed) * samples:]
    spectrum = np.abs(np.fft.rfft(window))
    harmonics = spectrum[2 * analysed:(integrate.HARMONICS + 1) * analysed:analysed]
    return 100 * harmonics.sum() / spectrum[analysed]


def _unsettled(equation, periods):
    """THD over the first periods from the state of the mean input, in percent."""
    _, output = integrate.response(equation, 1.0, integrate.sine(MODULATION), periods)
    thd, _, _ = fourier.harmonic_distortion(output, periods, integrate.HARMONICS)
    return 100 * thd


def _large_signal_corner(equation):
    """omega tau where the fundamental of the output falls to 1/sqrt(2) of the input's."""
    return brentq(lambda omega_tau: integrate.distortion(equation, omega_tau).gain - 1 / math.sqrt(2),
                  0.5, 2.0, xtol=1e-6)


def eq15_readings():
    printed = integrate.Eq15(H_M)
    corner = _large_signal_corner(printed)
    plain = integrate.distortion(printed)
    return [
        Reading("as printed, current modulated, omega tau = 1", plain, reported=True),
        Reading("corner at omega tau = hM", integrate.distortion(printed, omega_tau=H_M, periods=20)),
        Reading("corner at omega tau = 1/hM", integrate.distortion(printed, omega_tau=1 / H_M)),
        Reading(f"corner where the large-signal gain is 1/sqrt(2), omega tau = {corner:.3f}",
                integrate.distortion(printed, omega_tau=corner)),
        Reading("exponent 1/hM, as Eq. 11 with hM and eta swapped", integrate.distortion(integrate.Eq15(1 / H_M))),
        Reading("exponent hM^2, the slope factor counted in Eq. 7 and in Eq. 15",
                integrate.distortion(integrate.Eq15(H_M ** 2))),
        Reading("logarithm of the input modulated, I = exp(0.5 sin)",
                integrate.distortion(printed, drive=integrate.log_sine(MODULATION))),
        Reading("logarithm modulated to the same peak, I = exp(ln 1.5 sin)",
                integrate.distortion(printed, drive=integrate.log_sine(math.log(1 + MODULATION)))),
        Reading("pseudovoltage modulated, z_in = 1 + 0.5 sin",
                integrate.distortion(printed, drive=lambda phase: (1 + MODULATION * np.sin(phase)) ** (1 / H_M))),
        Reading("THD of the pseudovoltage z in place of the current", integrate.distortion(Pseudovoltage(H_M))),
        Reading("harmonic amplitudes summed, not root-sum-squared",
                integrate.Result(float(_summed_harmonics(printed)), plain.mean_shift_pct, plain.gain)),
        Reading("first three periods from rest, not settled",
                integrate.Result(float(_unsettled(printed, 3)), math.nan, math.nan)),
        Reading("with the loading term of M_R at a = 0.25, not in Eq. 15",
                integrate.distortion(integrate.Eq15(H_M, 0.25))),
    ]


def other_readings():
    """The paper's two other simulated figures of the same kind, read as Eq. 11 and Eq. 15 at the corner."""
    return [
        (Reading("Eq. 11, hM = 1.25, eta = 1.4 (Section IV-B)", integrate.distortion(integrate.Eq15(1.25 / 1.4))),
         PAPER_EQ11),
        (Reading("Eq. 15, hM = 1.3 (Section IV-E, follower at 1.4)", integrate.distortion(integrate.Eq15(1.3))),
         PAPER_UNEQUAL),
    ]
