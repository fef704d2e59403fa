"""Low-pass response figures"""

import math
import sys

from measure.table import TableError, read_columns, table_main

TARGET_HZ = 4e6
PASSBAND_EDGE_HZ = 3.6e6
STOPBAND_HZ = (8e6, 20e6)


def _check_ascending(freq):
    if any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise TableError("frequencies are not strictly ascending")


def cutoff_hz(freq, gain_db, drop_db=3.0):
    """Return the first frequency where the gain falls drop_db below its DC value."""
    _check_ascending(freq)
    level = gain_db[0] - drop_db
    for index in range(1, len(freq)):
        if gain_db[index] <= level < gain_db[index - 1]:
            # Interpolate on a log frequency axis
            share = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
            low, high = math.log(freq[index - 1]), math.log(freq[index])
            return math.exp(low + share * (high - low))
    raise TableError(f"the gain never falls {drop_db} dB below its DC value")


def peaking_db(freq, gain_db, edge_hz=PASSBAND_EDGE_HZ):
    """Return the largest gain above the DC gain below edge_hz (0 when none)."""
    _check_ascending(freq)
    inside = [gain for f, gain in zip(freq, gain_db) if f <= edge_hz]
    if freq[-1] < edge_hz:
        raise TableError(f"the sweep stops below {edge_hz:g} Hz")
    return max(0.0, max(inside) - gain_db[0])


def stopband_db(freq, gain_db, band_hz=STOPBAND_HZ):
    """Return the least attenuation against the DC gain inside band_hz."""
    _check_ascending(freq)
    low, high = band_hz
    if freq[0] > low or freq[-1] < high:
        raise TableError(f"the sweep does not span {low:g} to {high:g} Hz")
    inside = [gain for f, gain in zip(freq, gain_db) if low <= f <= high]
    if not inside:
        raise TableError("no point inside the stopband")
    return gain_db[0] - max(inside)


def figures(path, target_hz=TARGET_HZ):
    """Return the response figures of one wrdata gain table."""
    freq, gain = read_columns(path, ["frequency", "gain"])
    if freq[0] > target_hz / 20:
        raise TableError(f"the sweep starts at {freq[0]:g} Hz, too high for a DC reference")
    fc = cutoff_hz(freq, gain)
    return {
        "fc_mhz": fc / 1e6,
        "fc_error_pct": 100.0 * (fc / target_hz - 1.0),
        "dc_gain_db": gain[0],
        "peaking_db": peaking_db(freq, gain),
        "stopband_db": stopband_db(freq, gain),
    }


def main(argv=None):
    return table_main(argv, "Print low-pass response figures", "wrdata file of frequency and gain in dB", "response.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
