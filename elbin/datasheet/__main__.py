import argparse
import sys

from elbin.datasheet import synapse

BLOCKS = {"synapse": synapse.generate}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.datasheet",
                                     description="the datasheet of one block and its figures, from its sign-off run")
    parser.add_argument("--block", required=True, choices=sorted(BLOCKS), help="the block whose datasheet is written")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim")
    parser.add_argument("--no-runs", action="store_true",
                        help="write from the runs already in build/datasheet")
    args = parser.parse_args(argv)
    return BLOCKS[args.block](args.jobs, not args.no_runs)


if __name__ == "__main__":
    sys.exit(main())
