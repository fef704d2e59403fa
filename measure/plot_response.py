"""Response plot"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.response import figures
from measure.table import TableError, read_columns


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a tuned filter response")
    parser.add_argument("table", help="wrdata file of frequency and gain in dB")
    parser.add_argument("image", help="PNG file to write")
    parser.add_argument("--title", default="Tuned response at tt (schematic)")
    arguments = parser.parse_args(argv)

    # Read the sweep and its figures
    try:
        freq, gain = read_columns(arguments.table, ["frequency", "gain"])
        result = figures(arguments.table)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Draw gain against frequency
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx([f / 1e6 for f in freq], gain, color="tab:blue")
    axis.axvline(result["fc_mhz"], color="tab:gray", linestyle=":")
    axis.axvspan(8, 20, color="tab:red", alpha=0.08)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"{arguments.title}, fc {result['fc_mhz']:.3f} MHz")
    figure.tight_layout()
    figure.savefig(arguments.image)
    print(f"wrote {arguments.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
