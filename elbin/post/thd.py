import argparse
import os
import sys

from elbin.post import waveform
from elbin.sim import raw_file


def measure(folder, frequency, periods):
    run = raw_file.read(folder / "thd.raw", ["i(vout)", "v(in)"])
    return {"thd_pct": waveform.thd_pct(run["time"], run["i(vout)"], frequency, periods),
            "in_min_v": float(run["v(in)"].min())}


def parameter(name):
    """A run parameter that signoff passes as SIGNOFF_NAME, as a number."""
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None:
        raise waveform.BenchError(f"{key} is not set: give the parameter with --at {name}=...")
    try:
        return float(text)
    except ValueError:
        raise waveform.BenchError(f"{key} = {text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.post.thd",
                                     description="THD of the output current of the thd bench")
    given = parser.add_mutually_exclusive_group(required=True)
    given.add_argument("--frequency", type=float, help="of the input sine, Hz")
    given.add_argument("--frequency-parameter", metavar="NAME",
                       help="the run parameter that holds the input sine's frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="last whole periods analysed")
    args = parser.parse_args(argv)

    def figures():
        frequency = args.frequency if args.frequency is not None else parameter(args.frequency_parameter)
        return measure(waveform.run_folder(), frequency, args.periods)

    return waveform.report("thd", figures)


if __name__ == "__main__":
    sys.exit(main())
