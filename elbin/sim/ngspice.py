import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from elbin import tech

ROOT = Path(__file__).resolve().parents[2]
OPTIONS = ROOT / "benches" / "options.spice"
MAX_JOBS = 3
TIMEOUT = 900


class SpiceError(RuntimeError):
    pass


def models(corner):
    library = tech.pdk_path() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"model library missing: {library}")
    return f".lib {library} {corner}"


def run(deck_text, folder, outputs):
    """Run one deck in its own folder and return the paths of its expected outputs."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.spice"
    deck.write_text(deck_text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: ngspice did not finish") from error
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}")
    for line in (done.stdout + done.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SpiceError(f"{folder}: {line.strip()}")
    paths = [folder / name for name in outputs]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise SpiceError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return paths


def run_all(jobs, workers):
    """Run (deck_text, folder, outputs) jobs, at most MAX_JOBS ngspice processes at once."""
    workers = max(1, min(int(workers), MAX_JOBS))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def read_table(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale into named columns."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no sweep file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data")
    names = lines[0].lower().split()
    if len(set(names)) != len(names):
        raise SpiceError(f"{path}: repeated column names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields for {len(names)} columns")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise SpiceError(f"{path}:{number}: not a number: {field}") from error
            if not math.isfinite(value):
                raise SpiceError(f"{path}:{number}: {field}")
            columns[name].append(value)
    return columns


def column(table, name, path=""):
    name = name.lower()
    if name not in table:
        raise SpiceError(f"{path}: no column {name}")
    return table[name]
