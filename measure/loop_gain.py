"""Loop-gain margins"""

import argparse
import glob
import math
import os
import sys

import numpy

from measure.table import TableError, read_columns

MODES = ("differential", "common")


def _share(level_low, level_high, level):
    """Return where level falls between two points, as a share of the step."""
    if level_high == level_low:
        return 0.0
    return (level - level_low) / (level_high - level_low)


def unwrapped_phase_deg(loop):
    """Return the continuous phase, taken a whole turn so that it starts in (-180, 180]."""
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    turns = math.ceil((phase[0] - 180.0) / 360.0)
    return phase - 360.0 * turns


def margins(freq, loop):
    """Return the phase margin at every 0 dB crossing, the least of them, and the gain margin.

    Where the phase never reaches -180 degrees below 0 dB inside the sweep, the gain margin
    is the loss at the sweep's end, a lower bound, and the result says so. A crossing of
    -180 degrees above 0 dB gives the lower margin, the least gain there.
    """
    freq = numpy.asarray(freq, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if freq.size < 2 or numpy.any(numpy.diff(freq) <= 0):
        raise TableError("frequencies are not strictly ascending")
    if numpy.any(loop == 0):
        raise TableError("the loop gain is zero at some frequency")
    # Read a loop that is positive at DC on its negative
    # Such a loop holds a positive inner loop of more than unity gain (the op-amp's input
    # common mode through its tail), so it is stable only if its phase turns up from 180
    # degrees, and its margin is how far it has turned at the crossing.
    positive_at_dc = loop[0].real < 0
    gain_db = 20.0 * numpy.log10(numpy.abs(loop))
    phase = unwrapped_phase_deg(-loop if positive_at_dc else loop)
    if positive_at_dc:
        phase = phase - 180.0
    log_freq = numpy.log(freq)

    # Every 0 dB crossing
    crossings = []
    for index in range(1, freq.size):
        low, high = gain_db[index - 1], gain_db[index]
        if (low > 0.0) == (high > 0.0):
            continue
        share = _share(low, high, 0.0)
        crossing_hz = math.exp(log_freq[index - 1] + share * (log_freq[index] - log_freq[index - 1]))
        crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
        crossings.append((crossing_hz, 180.0 + crossing_phase))
    if not crossings:
        raise TableError("the loop gain never crosses 0 dB")

    # Every phase crossing of -180, -540 and so on
    # A loop positive at DC starts on such a crossing, so only those above its first 0 dB
    # crossing count.
    phase_crossings = []
    shifted = (phase + 180.0) / 360.0
    first = numpy.searchsorted(freq, crossings[0][0]) if positive_at_dc else 1
    for index in range(max(first, 1), freq.size):
        low_turn, high_turn = math.floor(shifted[index - 1]), math.floor(shifted[index])
        if low_turn == high_turn:
            continue
        level = 360.0 * max(low_turn, high_turn) - 180.0
        share = _share(phase[index - 1], phase[index], level)
        crossing_gain = gain_db[index - 1] + share * (gain_db[index] - gain_db[index - 1])
        phase_crossings.append(crossing_gain)

    # Split the crossings below and above 0 dB
    # Below 0 dB the loop may gain that much before it oscillates. Above 0 dB it is
    # conditionally stable there and may lose that much: a leapfrog op-amp's loop passes
    # -180 degrees in band at the filter's high-Q poles through the outer loops, then turns
    # back. That is a lower margin, which the gain margin does not take.
    upper = [-gain for gain in phase_crossings if gain <= 0.0]
    lower = [gain for gain in phase_crossings if gain > 0.0]
    beyond_sweep = not upper
    gain_margin = min(upper) if upper else -gain_db[-1]

    return {
        "crossings": crossings,
        "phase_margin_deg": min(margin for _, margin in crossings),
        "gain_margin_db": gain_margin,
        "gain_margin_beyond_sweep": beyond_sweep,
        "lower_gain_margin_db": min(lower) if lower else None,
        "dc_gain_db": gain_db[0],
        "positive_at_dc": positive_at_dc,
    }


def read_loop(path):
    """Read one wrdata table of frequency and the loop gain's real and imaginary parts."""
    freq, real, imaginary = read_columns(path, ["frequency", "loop_real", "loop_imag"])
    return freq, numpy.asarray(real) + 1j * numpy.asarray(imaginary)


def loop_tables(folder):
    """Return the loop tables of a run, each as (mode, name, path)."""
    tables = []
    for path in sorted(glob.glob(os.path.join(folder, "loop_*.txt"))):
        stem = os.path.basename(path)[len("loop_"):-len(".txt")]
        mode, _, name = stem.partition("_")
        if mode not in MODES or not name:
            raise TableError(f"{path}: name is not loop_MODE_NAME.txt with a mode of {MODES}")
        tables.append((mode, name, path))
    if not tables:
        raise TableError(f"{folder}: no loop_*.txt table")
    return tables


def worst_figures(folder):
    """Return the least margins of each mode over every loop of a run, and a line for each loop."""
    lines = []
    worst = {}
    for mode, name, path in loop_tables(folder):
        result = margins(*read_loop(path))
        crossings = ", ".join(f"{hz / 1e6:.4g} MHz at {margin:.2f} deg" for hz, margin in result["crossings"])
        bound = " (no -180 degree crossing, lower bound at the sweep's end)" if result["gain_margin_beyond_sweep"] else ""
        sign = " positive" if result["positive_at_dc"] else ""
        lower = result["lower_gain_margin_db"]
        conditional = f", conditionally stable with {lower:.2f} dB to lose" if lower is not None else ""
        lines.append(
            f"{mode} loop {name}: dc{sign} {result['dc_gain_db']:.1f} dB, crossings {crossings}, "
            f"gain margin {result['gain_margin_db']:.2f} dB{bound}{conditional}"
        )
        best = worst.setdefault(mode, {"pm": math.inf, "gm": math.inf})
        best["pm"] = min(best["pm"], result["phase_margin_deg"])
        best["gm"] = min(best["gm"], result["gain_margin_db"])
    figures = {}
    prefix = {"differential": "", "common": "cm_"}
    for mode in MODES:
        if mode in worst:
            figures[f"{prefix[mode]}pm_deg"] = worst[mode]["pm"]
            figures[f"{prefix[mode]}gm_db"] = worst[mode]["gm"]
    return figures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the least loop-gain margins of a run")
    parser.add_argument("folder", nargs="?", help="run folder with loop_MODE_NAME.txt tables")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")

    # Read every loop of the run
    try:
        if not folder:
            raise TableError("no folder given and SIGNOFF_DIR is not set")
        figures, lines = worst_figures(folder)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
