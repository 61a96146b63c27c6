import argparse
import math
import os
import sys

from rfmeasure.files import MeasureError


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive resistance: {text}")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="rfmeasure", description="Print RF figures from the data files of an ngspice bench.")
    commands = parser.add_subparsers(dest="command", required=True)

    sparam = commands.add_parser("sparam", help="S-parameters, K and mu")
    sparam.add_argument("--dir", help="data folder (default: $SIGNOFF_DIR)")

    noise = commands.add_parser("noise", help="noise figure referred to 290 K")
    noise.add_argument("--dir", help="data folder (default: $SIGNOFF_DIR)")
    noise.add_argument("--rs", type=positive, default=50.0, help="source resistance in ohm")

    twotone = commands.add_parser("twotone", help="two-tone third-order intercept")
    twotone.add_argument("--dir", help="data folder (default: $SIGNOFF_DIR)")

    stability = commands.add_parser("stability", help="least K and mu over the bond-wire cases")
    stability.add_argument("--dir", help="data folder (default: $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def measure(args):
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no data folder: give --dir or set SIGNOFF_DIR")
    if not os.path.isdir(directory):
        raise MeasureError(f"data folder {directory} not found")

    notes = []
    if args.command == "sparam":
        from rfmeasure import sparam
        results = sparam.figures(sparam.read_network(directory))
    elif args.command == "noise":
        from rfmeasure import noise
        results = noise.figures(*noise.noise_factor(directory, args.rs))
    elif args.command == "stability":
        from rfmeasure import stability
        k, mu = stability.worst(directory)
        results = {"k_min": k.value, "mu_min": mu.value}
        notes = [k.describe("K"), mu.describe("mu")]
    else:
        from rfmeasure import twotone
        results = twotone.figures(directory)

    for name, value in results.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    return results, notes


def main(argv=None):
    args = parse(argv)
    try:
        results, notes = measure(args)
    except MeasureError as error:
        print(f"rfmeasure {args.command}: {error}", file=sys.stderr)
        return 1

    # print nothing until every figure is known, and the notes without an
    # equals sign, so that they are read and not judged
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
