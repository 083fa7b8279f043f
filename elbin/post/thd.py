import argparse
import sys

from elbin.post import waveform


def measure(folder, frequency, periods):
    run = waveform.read(folder / "thd.raw", ["i(vout)", "v(in)"])
    return {"thd_pct": waveform.thd_pct(run["time"], run["i(vout)"], frequency, periods),
            "in_min_v": float(run["v(in)"].min())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.post.thd",
                                     description="THD of the output current of the thd bench")
    parser.add_argument("--frequency", type=float, required=True, help="of the input sine, Hz")
    parser.add_argument("--periods", type=int, required=True, help="last whole periods analysed")
    args = parser.parse_args(argv)
    return waveform.report("thd", lambda: measure(waveform.run_folder(), args.frequency, args.periods))


if __name__ == "__main__":
    sys.exit(main())
