"""Op-amp two-pole fit tests"""

import math

import numpy
import pytest

from measure.opamp_fit import figures, main

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def write_gain(path, gain_dc, pole1, pole2):
    # Write a wrdata table of a known two-pole gain
    freq = numpy.logspace(4, math.log10(2e8), 200)
    s = 2j * math.pi * freq
    gain = gain_dc / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("frequency gain_re gain_im\n")
        for f, value in zip(freq, gain):
            handle.write(f"{f:.10e} {value.real:.10e} {value.imag:.10e}\n")


def test_known_poles(tmp_path):
    path = tmp_path / "opamp_gain.txt"
    write_gain(path, 550.0, 0.65e6, 10e6)
    result = figures(str(path))
    assert result["gain_dc"] == pytest.approx(550.0, rel=1e-3)
    assert result["pole1_hz"] == pytest.approx(0.65e6, rel=1e-3)
    assert result["pole2_hz"] == pytest.approx(10e6, rel=1e-3)
    assert result["fit_error_pct"] < 0.01


def test_gain_at_4mhz(tmp_path):
    # A single pole at 1 MHz with A0 = 100 gives 100/sqrt(17) at 4 MHz and -76 degrees,
    # a second pole far out adds almost nothing
    path = tmp_path / "opamp_gain.txt"
    write_gain(path, 100.0, 1e6, 1e12)
    result = figures(str(path))
    assert result["a4m_db"] == pytest.approx(20 * math.log10(100 / math.sqrt(17)), abs=0.01)
    assert result["a4m_phase_deg"] == pytest.approx(-math.degrees(math.atan(4)), abs=0.05)


def test_factor_of_two_in_the_second_pole_shows(tmp_path):
    low, high = tmp_path / "low.txt", tmp_path / "high.txt"
    write_gain(low, 550.0, 0.65e6, 10e6)
    write_gain(high, 550.0, 0.65e6, 20e6)
    assert figures(str(high))["pole2_hz"] / figures(str(low))["pole2_hz"] == pytest.approx(2.0, rel=1e-3)


def test_garbled_table_fails(capsys):
    assert main([CASES + "/response_garbled.txt"]) == 1
    assert "error" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "error" in capsys.readouterr().err
