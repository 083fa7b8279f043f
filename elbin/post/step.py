import sys

from elbin.post import waveform
from elbin.sim import raw_file

RUNS = ("setting", "highest")


def measure(folder):
    runs = []
    for which in RUNS:
        run = raw_file.read(folder / f"step_{which}.raw", ["i(vsource)", "i(vout)", "v(in)"])
        runs.append({"time": run["time"], "source": -run["i(vsource)"], "output": run["i(vout)"],
                     "v(in)": run["v(in)"]})
    return waveform.step_figures(runs)


def main():
    return waveform.report("step", lambda: measure(waveform.run_folder()))


if __name__ == "__main__":
    sys.exit(main())
