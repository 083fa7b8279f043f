import math
import os
import sys
from pathlib import Path

import numpy as np

from elbin.sim import raw_file

RAW = "noise.raw"
AXIS = "frequency"
TOTAL = "onoise_spectrum"
FLICKER_SUFFIX = "1overf"


class KneeError(ValueError):
    pass


def spectra(path):
    """Frequency and the 1/f and white parts of the output noise density squared, from a .noise raw file."""
    try:
        waves = raw_file.read_all(path, AXIS)
    except raw_file.RawError as error:
        raise KneeError(str(error)) from error
    names = list(waves)
    if names[:1] != [AXIS] or TOTAL not in waves:
        raise KneeError(f"{path}: no {AXIS} and {TOTAL} of a .noise run")
    frequency = waves[AXIS]
    flickers = [name for name in names if name.endswith(FLICKER_SUFFIX)]
    if not flickers:
        raise KneeError(f"{path}: no 1/f contributions; the .noise run needs a summary point count of 1")
    total = waves[TOTAL] ** 2
    flicker = sum(waves[name] ** 2 for name in flickers)
    white = total - flicker
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise KneeError(f"{path}: frequency is not a rising sweep")
    if not (np.all(np.isfinite(total)) and np.all(flicker > 0) and np.all(white > 0)):
        raise KneeError(f"{path}: noise densities are not positive")
    return frequency, flicker, white


def knee(frequency, flicker, white):
    """Lowest frequency where the 1/f part falls to the white part, by log-log interpolation."""
    excess = np.log(np.asarray(flicker, dtype=float) / np.asarray(white, dtype=float))
    if excess[0] <= 0:
        raise KneeError(f"the 1/f part lies below the white part at {frequency[0]:.3g} Hz")
    below = np.nonzero(excess <= 0)[0]
    if len(below) == 0:
        raise KneeError(f"the 1/f part stays above the white part up to {frequency[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    return math.exp(x0 + excess[k - 1] * (x1 - x0) / (excess[k - 1] - excess[k]))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"knee: {error} is not set", file=sys.stderr)
        return 2
    print(f"knee_hz = {knee(*spectra(folder / RAW)):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
