"""P1dB and two-tone IIP3 of the fitted model at the band edges and centre, at every corner of a sign-off run."""

import argparse
import sys
from pathlib import Path

from fit_model import ModelError, model_twotone, one_db_point
from model.fit import FitError
from rfmeasure.files import MeasureError

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
FREQUENCIES = (3.1e9, 6.85e9, 10.6e9)

# tones 100 mhz apart about each frequency, -45 and -35 dbm each; 20 ns holds
# whole periods of the tones and products at all three frequencies
SPACING = 100e6
POWERS = (-45.0, -35.0)
WINDOW = "4p 23n 3n 4p"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/biora", help="folder of a signoff run of biora")
    parser.add_argument("--out", default="build/linearity", help="folder for the model runs")
    args = parser.parse_args(argv)

    rows = []
    try:
        for corner in CORNERS:
            card_path = Path(args.run) / "spec" / "model" / corner / "biora_model.txt"
            if not card_path.is_file():
                raise ModelError(f"{card_path} is missing: run signoff run signoff/biora.toml first")
            card = card_path.read_text()
            for frequency in FREQUENCIES:
                folder = Path(args.out).resolve() / corner / f"{frequency / 1e9:g}GHz"
                tones = (frequency - SPACING / 2, frequency + SPACING / 2)
                iip3 = model_twotone(folder / "twotone", card, tones, POWERS, WINDOW)
                p1db = one_db_point(folder / "tone", card, frequency)
                rows.append((corner, frequency, p1db, iip3))
    except (ModelError, FitError, MeasureError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"model of {args.run}")
    print(f"{'corner':<10} {'GHz':>6} {'P1dB dBm':>9} {'IIP3 dBm':>9}")
    for corner, frequency, p1db, iip3 in rows:
        print(f"{corner:<10} {frequency / 1e9:>6.2f} {p1db:>9.2f} {iip3:>9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
