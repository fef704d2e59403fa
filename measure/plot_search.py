"""Search transient plot"""

import sys

import numpy

from measure.plotting import parse_plot_arguments, plt, save
from measure.search import COLUMNS, decisions, search_code
from measure.table import TableError, read_columns

WINDOW_BEFORE_S = 60e-9


def main(argv=None):
    arguments = parse_plot_arguments("Plot the replica node against the threshold through a search", "table",
                                     "wrdata file of the search bench",
                                     "Tuning search (schematic)", argv)

    # Read the waveforms and the decisions
    try:
        columns = read_columns(arguments.table, COLUMNS)
        records = decisions(columns)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    time = numpy.asarray(columns[0]) * 1e6
    replica = numpy.asarray(columns[1])
    threshold = numpy.asarray(columns[2])
    bits = [numpy.asarray(column) for column in columns[5:9]]
    half = numpy.max(columns[3]) / 2
    trial = sum((bit > half).astype(int) << weight for weight, bit in enumerate(bits))

    # Keep the search itself
    start = records[0]["time_s"] - 12 * 41.667e-9 - WINDOW_BEFORE_S
    stop = records[-1]["time_s"] + 3 * 41.667e-9
    keep = (time >= start * 1e6) & (time <= stop * 1e6)

    # Draw the replica node and the threshold
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time[keep], replica[keep], linewidth=0.9, label="replica node")
    upper.plot(time[keep], threshold[keep], linewidth=0.9, color="tab:red", label="comparator threshold")
    for record in records:
        moment = record["time_s"] * 1e6
        margin_mv = 1e3 * (record["replica_v"] - record["threshold_v"])
        verdict = "kept" if record["kept"] else "cleared"
        upper.axvline(moment, color="tab:gray", linestyle=":", linewidth=0.8)
        upper.text(moment - 0.01, 0.56, f"bit {record['bit']}, trial {record['trial']}\n{margin_mv:+.1f} mV, {verdict}",
                   ha="right", va="bottom", fontsize=7)
        print(f"bit {record['bit']}: trial {record['trial']}, replica {record['replica_v']:.4f} V, "
              f"threshold {record['threshold_v']:.4f} V, {verdict}", flush=True)
    upper.set_ylabel("voltage (V)")
    upper.set_ylim(-0.02, 0.85)
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=7, loc="upper left", ncol=2)
    upper.set_title(arguments.title, fontsize=10)

    # Draw the trial code
    lower.step(time[keep], trial[keep], where="post", color="tab:green", linewidth=0.9)
    lower.set_ylabel("trial code")
    lower.set_ylim(-0.5, 15.5)
    lower.set_yticks([0, 4, 8, 12])
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    lower.text(0.99, 0.1, f"held code {search_code(records)}", transform=lower.transAxes, ha="right", fontsize=7)
    return save(figure_, arguments.image)


if __name__ == "__main__":
    sys.exit(main())
