import math
import os
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

from elbin.post import waveform
from elbin.sim import raw_file
from elbin.sizing import analysis

CORNER_ERROR = 0.10                    # of the cell's corner
THD_DIFFERENCE = 1.0                   # percentage points
POINT = ("tt", 27.0, 1.5)              # the only corner, temperature and supply of the bench's card
SIGNAL_HZ = 100
ANALYSED = 8                           # last whole periods of the sine
SETTINGS = ("setting", "lowest", "highest")


def ac_gains(path):
    """Frequency and the current gains of the cell and of the view from one AC raw file."""
    path = Path(path)
    if not path.is_file():
        raise waveform.BenchError(f"no raw file {path}")
    names = ["frequency", "i(vin)", "i(vout)", "i(vin_model)", "i(vout_model)"]
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        found = {name.lower(): name for name in raw.get_trace_names()}
        missing = [name for name in names if name not in found]
        waves = {name: np.asarray(raw.get_wave(found[name]), dtype=complex) for name in names if name in found}
    except Exception as error:
        raise waveform.BenchError(f"{path}: not a raw file that can be read: {error}") from error
    if missing:
        raise waveform.BenchError(f"{path}: no vector {', '.join(missing)}")
    frequency = waves["frequency"].real
    return (frequency, np.abs(waves["i(vout)"] / waves["i(vin)"]),
            np.abs(waves["i(vout_model)"] / waves["i(vin_model)"]))


def corners(folder, setting):
    """Corners in Hz of the cell and of the view at one bias setting of the bench."""
    frequency, cell, view = ac_gains(folder / f"veriloga_{setting}.raw")
    try:
        return analysis.corner_frequency(frequency, cell), analysis.corner_frequency(frequency, view)
    except analysis.AnalysisError as error:
        raise waveform.BenchError(f"{setting}: {error}") from error


def point():
    try:
        return (os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]),
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        raise waveform.BenchError(f"{error} is not set: run this as the post of a signoff bench") from None


def measure(folder):
    here = point()
    if here[0] != POINT[0] or not all(math.isclose(a, b) for a, b in zip(here[1:], POINT[1:])):
        raise waveform.BenchError(f"the bench's card is for {POINT[0]}, {POINT[1]:g} C and {POINT[2]:g} V, "
                                  f"not {here[0]}, {here[1]:g} C and {here[2]:g} V")
    figures, failures = {}, []
    for setting in SETTINGS:
        cell, view = corners(folder, setting)
        figures[f"fc_{setting}_hz"] = cell
        figures[f"fc_{setting}_model_hz"] = view
        error = abs(view / cell - 1)
        figures[f"fc_{setting}_error_pct"] = 100 * error
        if error > CORNER_ERROR:
            failures.append(f"the view's corner is {view:.4g} Hz against the cell's {cell:.4g} Hz at the "
                            f"{setting} bias, {100 * error:.3g}% apart")
    run = raw_file.read(folder / "veriloga_sine.raw", ["i(vout)", "i(vout_model)"])
    cell = waveform.thd_pct(run["time"], run["i(vout)"], SIGNAL_HZ, ANALYSED)
    view = waveform.thd_pct(run["time"], run["i(vout_model)"], SIGNAL_HZ, ANALYSED)
    figures |= {"thd_pct": cell, "thd_model_pct": view, "thd_difference": view - cell}
    if abs(view - cell) > THD_DIFFERENCE:
        failures.append(f"the view's THD is {view:.3g}% against the cell's {cell:.3g}%")
    if failures:
        raise waveform.BenchError("; ".join(failures))
    return figures


def main():
    return waveform.report("veriloga", lambda: measure(waveform.run_folder()))


if __name__ == "__main__":
    sys.exit(main())
