"""Integrated noise tests"""

import math

import numpy
import pytest

from measure.noise import band_rms, density_at, figures, main
from measure.table import TableError

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def log_sweep(start=1e3, stop=1e7, points_per_decade=40):
    count = int(points_per_decade * math.log10(stop / start)) + 1
    return numpy.logspace(math.log10(start), math.log10(stop), count)


def write_noise(path, freq, input_density, output_density):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" frequency input_density output_density\n")
        for f, vin, vout in zip(freq, input_density, output_density):
            handle.write(f" {f:.10e} {vin:.10e} {vout:.10e}\n")


def test_white_noise_rms():
    # Check 30 nV/rtHz over 4 MHz against 60 uV
    freq = log_sweep()
    rms = band_rms(freq, numpy.full(freq.size, 30e-9), 0.0 + freq[0], 4e6)
    assert rms == pytest.approx(30e-9 * math.sqrt(4e6 - 1e3), rel=1e-6)


def test_flicker_noise_rms():
    # Check a 1/f density against its logarithm
    freq = log_sweep()
    density = 100e-9 * numpy.sqrt(1e3 / freq)
    expected = 100e-9 * math.sqrt(1e3 * math.log(4e6 / 1e4))
    assert band_rms(freq, density, 1e4, 4e6) == pytest.approx(expected, rel=2e-3)


def test_band_edge_between_points():
    # Catch a band that stops at the last point below its edge
    freq = log_sweep(points_per_decade=5)
    rms = band_rms(freq, numpy.full(freq.size, 10e-9), 1e5, 4e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(4e6 - 1e5), rel=1e-6)


def test_spot_density_on_a_slope():
    freq = log_sweep()
    density = 50e-9 * (1e6 / freq)
    assert density_at(freq, density, 2.5e5) == pytest.approx(200e-9, rel=1e-6)


def test_spot_outside_the_sweep_fails():
    freq = log_sweep(start=1e5)
    with pytest.raises(TableError):
        density_at(freq, numpy.full(freq.size, 1e-9), 1e4)


def test_negative_density_fails():
    freq = log_sweep()
    density = numpy.full(freq.size, 1e-9)
    density[10] = -1e-9
    with pytest.raises(TableError):
        band_rms(freq, density, 1e4, 1e6)


def test_input_and_output_are_not_swapped(tmp_path):
    # Give the output twice the input density and read both back
    freq = log_sweep()
    path = tmp_path / "noise.txt"
    write_noise(path, freq, numpy.full(freq.size, 20e-9), numpy.full(freq.size, 40e-9))
    result = figures(str(path))
    assert result["input_nv_1000khz"] == pytest.approx(20.0, rel=1e-6)
    assert result["output_rms_uv"] == pytest.approx(2 * result["input_rms_uv"], rel=1e-6)
    assert result["input_rms_from_100khz_uv"] < result["input_rms_uv"]


def test_missing_table_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_table_fails():
    assert main([f"{CASES}/noise_garbled.txt"]) == 1


def test_run_folder_table_is_read(tmp_path, monkeypatch, capsys):
    freq = log_sweep()
    write_noise(tmp_path / "noise.txt", freq, numpy.full(freq.size, 30e-9), numpy.full(freq.size, 30e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["input_rms_uv"]) == pytest.approx(60.0, rel=1e-3)
