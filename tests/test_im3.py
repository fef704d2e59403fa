"""IM3 measurement tests"""

import math

import numpy
import pytest

from measure.im3 import im3_dbc, last_window, main
from measure.table import TableError

CASES = __file__.rsplit("/", 1)[0] + "/cases"
STEP = 1e-9


def two_tone(lower_dbc, upper_dbc, span=5e-6, step=STEP):
    # Build tones of 0.2 V with products at the given levels
    time = numpy.arange(int(round(span / step))) * step
    amplitude = 0.2
    signal = amplitude * numpy.sin(2 * math.pi * 1.0e6 * time)
    signal += amplitude * numpy.sin(2 * math.pi * 1.2e6 * time + 0.3)
    signal += amplitude * 10 ** (lower_dbc / 20) * numpy.sin(2 * math.pi * 0.8e6 * time + 1.0)
    signal += amplitude * 10 ** (upper_dbc / 20) * numpy.sin(2 * math.pi * 1.4e6 * time + 2.0)
    return time, signal + 0.48


def test_known_level():
    time, signal = two_tone(-60.0, -80.0)
    worst, low, high = im3_dbc(time, signal)
    assert worst == pytest.approx(-60.0, abs=0.05)
    assert low == pytest.approx(0.2, rel=1e-3)
    assert high == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("lower, upper", [(-66.0, -74.0), (-74.0, -66.0)])
def test_worse_side_in_either_order(lower, upper):
    time, signal = two_tone(lower, upper)
    assert im3_dbc(time, signal)[0] == pytest.approx(-66.0, abs=0.05)


def test_factor_of_two_in_amplitude_shows():
    # A product twice as large reads 6 dB higher
    time, signal = two_tone(-66.0, -90.0)
    doubled = im3_dbc(time, two_tone(-66.0 + 20 * math.log10(2), -90.0)[1])[0]
    assert doubled - im3_dbc(time, signal)[0] == pytest.approx(6.02, abs=0.05)


def test_incoherent_window_fails():
    time, signal = two_tone(-60.0, -60.0, span=4.3e-6)
    with pytest.raises(TableError):
        im3_dbc(time, signal)


def test_missing_tone_fails():
    time = numpy.arange(5000) * STEP
    with pytest.raises(TableError):
        im3_dbc(time, numpy.full(time.size, 0.48))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt")]) == 1


def test_short_row_fails():
    assert main([f"{CASES}/im3_short_row.txt"]) == 1


def test_settling_is_cut_from_the_record(tmp_path, capsys):
    # Put a large step in the first microsecond and read only the last window
    time, signal = two_tone(-64.0, -90.0, span=7e-6)
    signal[time < 1e-6] += 0.3
    table = tmp_path / "im3.txt"
    with open(table, "w", encoding="ascii") as handle:
        handle.write(" time            vout\n")
        for t, v in zip(time, signal):
            handle.write(f" {t:.10e} {v:.10e}\n")
    assert main([str(table)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["im3_dbc"]) == pytest.approx(-64.0, abs=0.05)


def test_short_record_fails():
    time, signal = two_tone(-60.0, -60.0, span=3e-6)
    with pytest.raises(TableError):
        last_window(time, signal)
