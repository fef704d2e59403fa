"""Tuning search decisions"""

import argparse
import sys

import numpy

from measure.table import TableError, read_columns, run_table

COLUMNS = ["time", "replica", "threshold", "latch", "decision", "trial0", "trial1", "trial2", "trial3", "done_level"]
REFERENCE_PERIOD_S = 1 / 24e6
BITS = 4


def rising_edges(time, signal, level):
    """Return the times where signal rises through level, interpolated."""
    above = signal > level
    edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    times = []
    for index in edges:
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        times.append(time[index] + share * (time[index + 1] - time[index]))
    return times


def code_at(time, bits, level, moment):
    """Return the code that the trial bits carry at one moment."""
    code = 0
    for weight, bit in enumerate(bits):
        if numpy.interp(moment, time, bit) > level:
            code += 1 << weight
    return code


def decisions(columns):
    """Return one record for each comparison of the search, most significant bit first."""
    time, replica, threshold, latch, _, *rest = (numpy.asarray(column, dtype=float) for column in columns)
    bits, done_level = rest[:BITS], rest[BITS]
    if numpy.any(numpy.diff(time) <= 0):
        raise TableError("times are not strictly ascending")

    # Find each comparison by its latch edge
    supply = float(numpy.max(latch))
    if supply <= 0:
        raise TableError("the latch never rises")
    half = supply / 2
    edges = rising_edges(time, latch, half)
    if len(edges) != BITS:
        raise TableError(f"the latch rose {len(edges)} times, expected {BITS}")
    done_edges = rising_edges(time, done_level, numpy.max(done_level) / 2)
    if not done_edges or done_edges[0] < edges[-1]:
        raise TableError("done does not rise after the last comparison")

    # Read the trial code at each edge and once the decision has reached it
    # The decision is registered half a period after the latch edge and reaches the trial
    # code a period later, so each bit is read at the next comparison, the last after done.
    settled = edges[1:] + [done_edges[0] + REFERENCE_PERIOD_S / 2]
    records = []
    for order, moment in enumerate(edges):
        bit = BITS - 1 - order
        trial = code_at(time, bits, half, moment)
        if not trial >> bit & 1:
            raise TableError(f"the trial code {trial} does not set bit {bit} under test")
        after = code_at(time, bits, half, settled[order])
        records.append({
            "bit": bit,
            "time_s": moment,
            "trial": trial,
            "replica_v": float(numpy.interp(moment, time, replica)),
            "threshold_v": float(numpy.interp(moment, time, threshold)),
            "kept": after >> bit & 1,
        })
    return records


def search_code(records):
    """Return the code that the kept bits make."""
    return sum(record["kept"] << record["bit"] for record in records)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print each decision of a tuning search")
    parser.add_argument("table", nargs="?", help="wrdata file of the search bench")
    arguments = parser.parse_args(argv)

    # Print the figures of each bit
    try:
        records = decisions(read_columns(run_table(arguments.table, "search.txt"), COLUMNS))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for record in records:
        bit = record["bit"]
        margin_mv = 1e3 * (record["replica_v"] - record["threshold_v"])
        print(f"trial_bit{bit} = {record['trial']}")
        print(f"margin_bit{bit}_mv = {margin_mv:.6g}")
        print(f"kept_bit{bit} = {record['kept']}")
    print(f"search_code = {search_code(records)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
