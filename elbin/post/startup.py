import sys

from elbin.post import waveform
from elbin.sim import raw_file

STARTS = ("vss", "vdd")


def measure(folder):
    runs = [raw_file.read(folder / f"startup_{start}.raw", ["i(vout)", "v(in)"]) for start in STARTS]
    settle = [waveform.settle_time(run["time"], run["i(vout)"]) for run in runs]
    finals = [float(run["i(vout)"][-1]) for run in runs]
    return {"settle_ms": 1e3 * max(settle),
            "op_spread_pct": waveform.spread_pct(*finals),
            "in_min_v": min(float(run["v(in)"].min()) for run in runs)}


def main():
    return waveform.report("startup", lambda: measure(waveform.run_folder()))


if __name__ == "__main__":
    sys.exit(main())
