import math

import numpy as np
from scipy.integrate import solve_ivp

from elbin.sim import fourier
from elbin.sizing import analysis


def response(h_m, tau, frequency, modulation, periods, analysed, samples_per_period=400):
    """Output of Eq. 15 over the last whole periods for a sinusoidal input of mean 1.

    z = (I_in/I0M)^hM is low-passed by tau and I_out = I0M z^(1/hM). Currents are taken
    relative to the mean input, which leaves I0M out.
    """
    if not 0 < analysed < periods:
        raise analysis.AnalysisError("analysed periods must lie within the simulated ones")
    omega = 2 * math.pi * frequency

    def slope(t, z):
        drive = (1 + modulation * math.sin(omega * t)) ** h_m
        return (drive - z) / tau

    start = (periods - analysed) / frequency
    times = start + np.arange(analysed * samples_per_period) / (samples_per_period * frequency)
    solution = solve_ivp(slope, (0, periods / frequency), [1.0], t_eval=times, method="DOP853",
                         rtol=1e-10, atol=1e-12, max_step=1 / (50 * frequency))
    if not solution.success:
        raise analysis.AnalysisError(f"Eq. 15 integration failed: {solution.message}")
    return solution.y[0] ** (1 / h_m)


def distortion(h_m, tau, frequency, modulation=0.5, periods=12, analysed=8):
    """THD and mean output over mean input from Eq. 15."""
    output = response(h_m, tau, frequency, modulation, periods, analysed)
    thd, mean, _ = fourier.harmonic_distortion(output, analysed)
    return thd, mean
