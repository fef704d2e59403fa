"""Tuned bench reading tests"""

import math

import numpy
import pytest

from measure.table import TableError
from measure.tuned import figures, main
from tests.test_im3 import two_tone
from tests.test_loop_gain import exact_two_pole_margin, log_sweep, two_pole, write_loop
from tests.test_response import first_order, write_table


def expected_error_pct(corner_hz):
    # Place the point 3 dB below the gain at 100 kHz against 4 MHz
    level_db = first_order([1e5], corner_hz)[0] - 3.0
    return 100 * (corner_hz * math.sqrt(10 ** (-level_db / 10) - 1) / 4e6 - 1)


def write_tones(path, lower_dbc, upper_dbc):
    # Write a two-tone record of 7 us at 2 ns, the tone transient's form
    time, signal = two_tone(lower_dbc, upper_dbc, span=7e-6, step=2e-9)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" time vout\n")
        for t, value in zip(time, signal):
            handle.write(f" {t:.10e} {value:.10e}\n")


def write_run(folder, corner_hz=4.2e6, lower_dbc=-70.0, upper_dbc=-80.0):
    # Make a run folder with a response, two differential loops, one common loop and tones
    freq = numpy.logspace(5, math.log10(40e6), 400 * 3)
    write_table(folder / "response.txt", freq, first_order(freq, corner_hz))
    sweep = log_sweep()
    write_loop(folder / "loop_differential_opamp1.txt", sweep, two_pole(sweep, 1000, 1e5, 1e8))
    write_loop(folder / "loop_differential_opamp2.txt", sweep, two_pole(sweep, 1000, 1e5, 5e7))
    write_loop(folder / "loop_common_opamp1.txt", sweep, two_pole(sweep, 300, 1e5, 4e7))
    write_tones(folder / "im3.txt", lower_dbc, upper_dbc)


def test_every_reading_is_given(tmp_path):
    write_run(tmp_path)
    result, lines = figures(tmp_path, ["response", "loops", "tones"])
    assert result["fc_error_pct"] == pytest.approx(expected_error_pct(4.2e6), abs=0.02)
    assert result["pm_deg"] == pytest.approx(exact_two_pole_margin(1000, 1e5, 5e7), abs=0.1)
    assert result["cm_pm_deg"] == pytest.approx(exact_two_pole_margin(300, 1e5, 4e7), abs=0.1)
    assert result["im3_dbc"] == pytest.approx(-70.0, abs=0.05)
    assert len(lines) == 3


def test_readings_stay_apart(tmp_path):
    # A response alone gives no loop or tone figure
    write_run(tmp_path)
    result, _ = figures(tmp_path, ["response"])
    assert "pm_deg" not in result and "im3_dbc" not in result
    assert result["fc_error_pct"] == pytest.approx(expected_error_pct(4.2e6), abs=0.02)


def test_lower_cutoff_has_negative_error(tmp_path):
    write_run(tmp_path, corner_hz=3.8e6)
    result, _ = figures(tmp_path, ["response"])
    assert result["fc_error_pct"] == pytest.approx(expected_error_pct(3.8e6), abs=0.02)
    assert result["fc_error_pct"] < -5.0


@pytest.mark.parametrize("missing, reading", [("response.txt", "response"), ("im3.txt", "tones")])
def test_missing_table_fails(tmp_path, missing, reading):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(TableError):
        figures(tmp_path, ["response", "loops", "tones"])
    assert main([reading, "--folder", str(tmp_path)]) == 1


def test_missing_loops_fail(tmp_path):
    write_run(tmp_path)
    for path in tmp_path.glob("loop_*.txt"):
        path.unlink()
    assert main(["loops", "--folder", str(tmp_path)]) == 1


def test_unknown_reading_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(TableError):
        figures(tmp_path, ["noise"])


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["response"]) == 1


def test_run_folder_figures_are_printed(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["response", "loops", "tones"]) == 0
    printed = capsys.readouterr().out
    for name in ("fc_error_pct", "stopband_db", "peaking_db", "pm_deg", "cm_pm_deg", "gm_db", "im3_dbc"):
        assert f"\n{name} = " in "\n" + printed
