"""Two-tone intermodulation"""

import math
import sys

import numpy

from measure.table import TableError, read_columns, table_main

TONE_LOW_HZ = 1.0e6
TONE_HIGH_HZ = 1.2e6
WINDOW_S = 5e-6


def tone_amplitude(time, signal, frequency):
    """Return the peak amplitude of one frequency by a single-bin DFT."""
    phase = numpy.exp(-2j * math.pi * frequency * time)
    return 2.0 * abs(numpy.mean(signal * phase))


def last_window(time, signal, window_s=WINDOW_S):
    """Keep the samples of the last window_s seconds."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    step = (time[-1] - time[0]) / (time.size - 1)
    count = int(round(window_s / step))
    if count > time.size:
        raise TableError(f"the record of {time[-1] - time[0]:g} s is shorter than the {window_s:g} s window")
    return time[-count:], signal[-count:]


def im3_dbc(time, signal, low_hz=TONE_LOW_HZ, high_hz=TONE_HIGH_HZ):
    """Return the worse third-order product against its neighbouring tone, in dBc."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)

    # Check a uniform, coherent window
    steps = numpy.diff(time)
    if steps.size < 16 or numpy.ptp(steps) > 1e-6 * steps.mean():
        raise TableError("the samples are not uniformly spaced (linearize first)")
    span = steps.mean() * time.size
    spacing = high_hz - low_hz
    cycles = span * spacing
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise TableError(f"the window of {span:g} s is not a whole number of {1 / spacing:g} s periods")
    if 1.0 / steps.mean() < 8 * (2 * high_hz - low_hz):
        raise TableError("the sampling is too coarse for the upper product")

    # Measure tones and products
    signal = signal - signal.mean()
    tone_low = tone_amplitude(time, signal, low_hz)
    tone_high = tone_amplitude(time, signal, high_hz)
    if min(tone_low, tone_high) <= 0.0:
        raise TableError("a tone is missing from the output")
    product_low = tone_amplitude(time, signal, 2 * low_hz - high_hz)
    product_high = tone_amplitude(time, signal, 2 * high_hz - low_hz)

    # Keep the worse side
    floor = 1e-12
    lower = 20 * math.log10(max(product_low, floor) / tone_low)
    upper = 20 * math.log10(max(product_high, floor) / tone_high)
    return max(lower, upper), tone_low, tone_high


def figures(path):
    """Return the tones and the worse product of one wrdata table of time and output."""
    time, signal = read_columns(path, ["time", "vout"])
    time, signal = last_window(time, signal)
    worst, tone_low, tone_high = im3_dbc(time, signal)
    return {"tone_low_mv": 1e3 * tone_low, "tone_high_mv": 1e3 * tone_high, "im3_dbc": worst}


def main(argv=None):
    return table_main(argv, "Print the two-tone IM3 of a transient output", "wrdata file of time and differential output", "im3.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
