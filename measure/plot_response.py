"""Response plot"""

import sys

from measure.plotting import parse_plot_arguments, plt, save
from measure.response import figures
from measure.table import TableError, read_columns


def main(argv=None):
    arguments = parse_plot_arguments("Plot tuned filter responses", "tables",
                                     "LABEL=PATH of wrdata files of frequency and gain in dB",
                                     "Tuned response (schematic)", argv, many=True, floor_db=-60)

    # Draw each tuned response
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for item in arguments.tables:
        label, _, path = item.rpartition("=")
        try:
            freq, gain = read_columns(path, ["frequency", "gain"])
            result = figures(path)
        except TableError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        name = label or path
        axis.semilogx([f / 1e6 for f in freq], gain, label=f"{name}, fc {result['fc_mhz']:.3f} MHz")
        print(f"{name}: fc {result['fc_mhz']:.4f} MHz, stopband {result['stopband_db']:.2f} dB")

    # Mark the stopband and finish
    axis.axvspan(8, 20, color="tab:red", alpha=0.08)
    axis.axhline(-3, color="tab:gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(arguments.floor, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(arguments.title)
    return save(figure, arguments.image)


if __name__ == "__main__":
    sys.exit(main())
