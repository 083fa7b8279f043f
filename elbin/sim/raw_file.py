from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    pass


def read_all(path, axis="time"):
    """Every vector of the one plot of an ngspice binary raw file, axis first, real and finite."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = raw.get_nr_plots()
        vectors = {name: np.asarray(raw.get_wave(name)) for name in raw.get_trace_names()}
    except Exception as error:
        raise RawError(f"{path}: not a raw file that can be read: {error}") from error
    if plots != 1:
        raise RawError(f"{path}: {plots} plots, one expected")
    if axis not in {name.lower() for name in vectors}:
        raise RawError(f"{path}: no {axis} axis (it holds {', '.join(vectors)})")
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise RawError(f"{path}: {name} is not real throughout")
            values = values.real
        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: {name} is not real and finite throughout")
        vectors[name] = values.astype(float)
    scale = vectors[next(name for name in vectors if name.lower() == axis)]
    if len(scale) < 3 or np.any(np.diff(scale) <= 0):
        raise RawError(f"{path}: {axis} does not rise over at least three points")
    return vectors


def read(path, names, axis="time"):
    """The axis and the named vectors of an ngspice binary raw file, names matched in any case."""
    vectors = read_all(path, axis)
    found = {name.lower(): name for name in vectors}
    missing = [name for name in (axis, *names) if name.lower() not in found]
    if missing:
        raise RawError(f"{Path(path)}: no vector {', '.join(missing)} (it holds {', '.join(vectors)})")
    return {name: vectors[found[name.lower()]] for name in (axis, *names)}
