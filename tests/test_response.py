"""Response figure tests"""

import math

import pytest

from measure.response import cutoff_hz, figures, main, peaking_db, stopband_db
from measure.table import TableError

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def first_order(freq, corner_hz):
    return [-10 * math.log10(1 + (f / corner_hz) ** 2) for f in freq]


def log_sweep(start, stop, points_per_decade=200):
    count = int(points_per_decade * math.log10(stop / start)) + 1
    return [start * (stop / start) ** (index / (count - 1)) for index in range(count)]


def write_table(path, freq, gain):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" frequency       gain\n")
        for f, g in zip(freq, gain):
            handle.write(f" {f:.8e} {g:.8e}\n")


def test_first_order_corner_is_found():
    # Find a known corner to 0.2%
    freq = log_sweep(1e5, 4e7)
    assert cutoff_hz(freq, first_order(freq, 4e6)) == pytest.approx(4e6, rel=2e-3)


def test_half_corner_is_not_taken_for_the_target():
    # Catch a factor of 2 in the corner
    freq = log_sweep(1e5, 4e7)
    assert cutoff_hz(freq, first_order(freq, 2e6)) == pytest.approx(2e6, rel=2e-3)


def test_error_sign(tmp_path):
    # Report a high corner as a positive error
    freq = log_sweep(1e5, 4e7)
    gain = [g - 6.0 for g in first_order(freq, 4.2e6)]
    table = tmp_path / "response.txt"
    write_table(table, freq, gain)
    result = figures(str(table))
    assert result["fc_error_pct"] == pytest.approx(5.0, abs=0.2)
    assert result["dc_gain_db"] == pytest.approx(-6.0, abs=0.01)


def test_peaking_against_dc_gain():
    # Measure a bump above the DC gain, not the absolute gain
    freq = log_sweep(1e5, 4e7)
    gain = [-3.0 + (0.5 if 3e6 <= f <= 3.5e6 else 0.0) for f in freq]
    assert peaking_db(freq, gain) == pytest.approx(0.5)


def test_no_peaking_is_zero():
    freq = log_sweep(1e5, 4e7)
    assert peaking_db(freq, first_order(freq, 4e6)) == 0.0


@pytest.mark.parametrize("worst_at", [9e6, 19e6])
def test_stopband_takes_the_worst_point_in_either_order(worst_at):
    # Place the weakest attenuation first in one case and last in the other
    freq = log_sweep(1e5, 4e7)
    gain = [0.0 if f < 8e6 else -40.0 for f in freq]
    nearest = min(range(len(freq)), key=lambda index: abs(freq[index] - worst_at))
    gain[nearest] = -25.0
    assert stopband_db(freq, gain) == pytest.approx(25.0)


def test_stopband_needs_the_whole_band():
    freq = log_sweep(1e5, 1.5e7)
    with pytest.raises(TableError):
        stopband_db(freq, first_order(freq, 4e6))


def test_missing_table_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("name", ["response_garbled.txt", "response_wrong_header.txt"])
def test_garbled_table_fails(name):
    assert main([f"{CASES}/{name}"]) == 1


def test_flat_response_has_no_cutoff():
    freq = log_sweep(1e5, 4e7)
    with pytest.raises(TableError):
        cutoff_hz(freq, [0.0] * len(freq))


def test_no_table_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1


def test_run_folder_table_is_read(tmp_path, monkeypatch, capsys):
    # Read response.txt from the bench's run folder when no table is named
    freq = log_sweep(1e5, 4e7)
    write_table(tmp_path / "response.txt", freq, first_order(freq, 4e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fc_error_pct"]) == pytest.approx(0.0, abs=0.2)
