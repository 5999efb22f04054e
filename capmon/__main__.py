# Command-line frequency reader

import argparse
import sys

from capmon import measure, wave


def main(argv=None):
    parser = argparse.ArgumentParser(prog="capmon", description="Read ring figures from wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)
    freq = commands.add_parser("freq", help="mean ring frequency from rising crossings")
    freq.add_argument("file")
    freq.add_argument("--node", required=True, help="vector name, for example v(out)")
    freq.add_argument("--threshold", type=float, required=True, help="crossing level in V")
    freq.add_argument("--start", type=float, required=True, help="window start in s")
    freq.add_argument("--stop", type=float, default=None, help="window stop in s (default: end of record)")
    freq.add_argument("--min-periods", type=int, default=20)
    args = parser.parse_args(argv)

    try:
        waves = wave.read_wrdata(args.file, [args.node])
    except wave.WaveformError as error:
        print(f"capmon: error: {error}", file=sys.stderr)
        return 1

    # Take the scale from the first column
    scale = next(iter(waves))
    if scale not in ("time", "col0"):
        print(f"capmon: error: {args.file}: first column is {scale}, not time", file=sys.stderr)
        return 1
    try:
        frequency = measure.mean_frequency(
            waves[scale], waves[args.node], args.threshold,
            args.start, args.stop, args.min_periods)
    except ValueError as error:
        print(f"capmon: error: {args.file}: {error}", file=sys.stderr)
        return 1
    print(f"{frequency:.9e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
