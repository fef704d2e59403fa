"""Input noise plot"""

import sys

import numpy

from measure.noise import PASSBAND_HZ, figures
from measure.plotting import parse_plot_arguments, plt, save
from measure.table import TableError, read_columns

PLOT_HZ = (1e5, 1e7)
LIMIT_NV = 60.0


def main(argv=None):
    arguments = parse_plot_arguments("Plot the input-referred noise density after tuning", "table",
                                     "wrdata file of frequency, input and output density",
                                     "Input-referred noise (schematic)", argv)

    # Read the density and its integral
    try:
        freq, input_density, _ = read_columns(arguments.table, ["frequency", "input_density", "output_density"])
        result = figures(arguments.table)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    freq = numpy.asarray(freq)
    density_nv = numpy.asarray(input_density) * 1e9
    keep = (freq >= PLOT_HZ[0] * 0.999) & (freq <= PLOT_HZ[1] * 1.001)
    print(f"input noise: {result['input_nv_1000khz']:.2f} nV/rtHz at 1 MHz, "
          f"{result['input_rms_uv']:.2f} uV rms from {result['band_low_hz'] / 1e3:g} kHz to {PASSBAND_HZ / 1e6:g} MHz",
          flush=True)

    # Draw the density with the passband and the limit at 1 MHz
    figure_, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.loglog(freq[keep] / 1e6, density_nv[keep], label="input-referred density")
    axis.axvspan(PLOT_HZ[0] / 1e6, PASSBAND_HZ / 1e6, color="tab:blue", alpha=0.06, label="passband")
    axis.plot([1.0], [LIMIT_NV], marker="v", color="tab:red", linestyle="none", label="limit at 1 MHz, 60 nV/rtHz")
    axis.annotate(f"{result['input_rms_uv']:.1f} uV rms, {result['band_low_hz'] / 1e3:g} kHz to 4 MHz\n"
                  f"{result['input_rms_from_100khz_uv']:.1f} uV rms, 100 kHz to 4 MHz",
                  (0.02, 0.72), xycoords="axes fraction", va="top", fontsize=8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("density (nV/rtHz)")
    axis.set_xlim(PLOT_HZ[0] / 1e6, PLOT_HZ[1] / 1e6)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(arguments.title, fontsize=10)
    return save(figure_, arguments.image)


if __name__ == "__main__":
    sys.exit(main())
