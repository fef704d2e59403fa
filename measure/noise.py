"""Integrated input noise"""

import math
import sys

import numpy

from measure.table import TableError, read_columns, table_main

PASSBAND_HZ = 4e6
SPOT_HZ = (1e5, 1e6)


def density_at(freq, density, frequency):
    """Return the density at one frequency, interpolated on log-log axes."""
    freq = numpy.asarray(freq, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if not freq[0] <= frequency <= freq[-1]:
        raise TableError(f"{frequency:g} Hz lies outside the sweep of {freq[0]:g} to {freq[-1]:g} Hz")
    return float(numpy.exp(numpy.interp(math.log(frequency), numpy.log(freq), numpy.log(density))))


def band_rms(freq, density, low_hz, high_hz):
    """Return the rms of a density in V/rtHz from low_hz to high_hz, by the trapezoid rule on power."""
    freq = numpy.asarray(freq, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if freq.size < 2 or numpy.any(numpy.diff(freq) <= 0):
        raise TableError("frequencies are not strictly ascending")
    if numpy.any(density <= 0):
        raise TableError("a noise density is not positive")
    if not low_hz < high_hz:
        raise TableError(f"the band {low_hz:g} to {high_hz:g} Hz is empty")

    # Take the points inside the band and both edges
    inside = (freq > low_hz) & (freq < high_hz)
    points = numpy.concatenate(([low_hz], freq[inside], [high_hz]))
    values = numpy.array([density_at(freq, density, f) for f in points])

    # Integrate the power density
    power = values ** 2
    return math.sqrt(float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(points))))


def figures(path, passband_hz=PASSBAND_HZ):
    """Return the noise figures of one wrdata table of input and output density."""
    freq, input_density, output_density = read_columns(path, ["frequency", "input_density", "output_density"])
    result = {}
    for spot in SPOT_HZ:
        result[f"input_nv_{spot / 1e3:.0f}khz"] = 1e9 * density_at(freq, input_density, spot)
    result["input_rms_uv"] = 1e6 * band_rms(freq, input_density, freq[0], passband_hz)
    result["input_rms_from_100khz_uv"] = 1e6 * band_rms(freq, input_density, 1e5, passband_hz)
    result["output_rms_uv"] = 1e6 * band_rms(freq, output_density, freq[0], passband_hz)
    result["band_low_hz"] = freq[0]
    return result


def main(argv=None):
    return table_main(argv, "Print spot and integrated noise of a noise sweep", "wrdata file of frequency, input and output density", "noise.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
