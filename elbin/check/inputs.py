import argparse
import re
import sys
from pathlib import Path

TOLERANCE = 0.01                       # of the stated input, the bound of the trimmed sink
LINE = re.compile(r"^(input_na|input_stated_na)\s*=\s*(\S+)\s*$")


class InputError(ValueError):
    pass


def pairs(log):
    """The (measured, stated) input currents of one run's log, in the order printed."""
    log = Path(log)
    if not log.is_file():
        raise InputError(f"no run log {log}")
    found = []
    measured = None
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise InputError(f"{log}:{number}: cannot read {line.strip()!r}") from None
        if not value > 0:
            raise InputError(f"{log}:{number}: {match[1]} is {value}, not a positive current")
        if match[1] == "input_na":
            if measured is not None:
                raise InputError(f"{log}:{number}: input_na follows input_na with no stated value between")
            measured = value
        else:
            if measured is None:
                raise InputError(f"{log}:{number}: input_stated_na with no measured input before it")
            found.append((measured, value))
            measured = None
    if measured is not None:
        raise InputError(f"{log}: the last input_na has no stated value after it")
    if not found:
        raise InputError(f"{log}: no measured input current")
    return found


def worst(runs):
    """The run, measured and stated input that lie furthest apart, relative to the stated one."""
    found = None
    for where, points in runs.items():
        for measured, stated in points:
            error = abs(measured / stated - 1)
            if found is None or error > found[0]:
                found = (error, where, measured, stated)
    if found is None:
        raise InputError("no run to judge")
    return found


def bench_runs(folder, bench):
    """Every run log of one bench in a signoff spec folder, keyed by its run folder."""
    runs = sorted((Path(folder) / bench).glob("*/run.log"))
    if not runs:
        raise InputError(f"{Path(folder) / bench}: no run of the {bench} bench")
    return {f"{bench}/{log.parent.name}": pairs(log) for log in runs}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.check.inputs",
                                     description="input currents into IN of signoff's bench runs against the stated ones")
    parser.add_argument("spec", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("benches", nargs="+", help="benches that state an input current")
    args = parser.parse_args(argv)
    try:
        runs = {}
        for bench in args.benches:
            runs.update(bench_runs(args.spec, bench))
        error, where, measured, stated = worst(runs)
    except InputError as failure:
        print(f"inputs: {failure}", file=sys.stderr)
        return 1
    count = sum(len(points) for points in runs.values())
    text = f"{count} inputs in {len(runs)} runs, worst {100 * error:.3f}% ({measured:g} nA for {stated:g} nA, {where})"
    if error > TOLERANCE:
        print(f"inputs: FAIL {text}, more than {100 * TOLERANCE:g}%", file=sys.stderr)
        return 1
    print(f"inputs: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
