"""Tuned code plot"""

import sys

from measure.plotting import parse_plot_arguments, plt, save
from measure.runs import figure, labelled
from measure.table import TableError


def read_codes(items):
    """Return {corner: [(temperature, code, cutoff error)]} from CORNER,TEMP=FOLDER items."""
    series = {}
    for label, folder in labelled(items):
        corner, separator, temperature = label.partition(",")
        if not separator:
            raise TableError(f"{label}: not CORNER,TEMP")
        code = figure(folder, "code")
        error_pct = figure(folder, "fc_error_pct")
        if code != int(code) or not 0 <= code <= 15:
            raise TableError(f"{folder}: code {code:g} is not a 4-bit code")
        print(f"{corner} at {float(temperature):g} C: code {int(code)}, cutoff error {error_pct:+.2f}%", flush=True)
        series.setdefault(corner, []).append((float(temperature), int(code), error_pct))
    for points in series.values():
        points.sort()
    return series


def main(argv=None):
    arguments = parse_plot_arguments("Plot the tuned code against corner and temperature", "runs",
                                     "CORNER,TEMP=FOLDER of tune bench runs",
                                     "Tuned code against temperature (schematic)", argv, many=True)

    try:
        series = read_codes(arguments.runs)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Draw each corner's codes with their cutoff errors
    figure_, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, points in series.items():
        temperatures = [point[0] for point in points]
        codes = [point[1] for point in points]
        line, = axis.plot(temperatures, codes, marker="o", label=corner)
        for temperature, code, error_pct in points:
            axis.annotate(f"{error_pct:+.1f}%", (temperature, code), textcoords="offset points",
                          xytext=(6, 4), fontsize=7, color=line.get_color())

    # Finish the axes
    axis.text(0.01, 0.97, "labels: cutoff error\nfrom 4 MHz", transform=axis.transAxes, va="top", fontsize=7)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("held code")
    axis.set_ylim(-0.5, 18.5)
    axis.set_yticks(range(0, 16, 3))
    axis.set_xlim(-60, 150)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper center", ncol=len(series))
    axis.set_title(arguments.title, fontsize=10)
    return save(figure_, arguments.image)


if __name__ == "__main__":
    sys.exit(main())
