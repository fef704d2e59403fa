"""Datasheet plot tests"""

import numpy

from measure import plot_codes, plot_noise, plot_search
from tests.test_merit import write_run
from tests.test_noise import log_sweep, write_noise
from tests.test_search import search_waveforms, write_search


def test_code_plot_is_written(tmp_path):
    runs = []
    for corner, code in (("tt", 7), ("slow", 1)):
        for temperature in (-40, 125):
            folder = write_run(tmp_path / f"{corner}{temperature}", [f"code = {code}"], ["fc_error_pct = 0.5"])
            runs.append(f"{corner},{temperature}={folder}")
    image = tmp_path / "codes.png"
    assert plot_codes.main([str(image), *runs]) == 0
    assert image.stat().st_size > 1000


def test_code_plot_fails_on_a_failed_run(tmp_path):
    folder = write_run(tmp_path / "tt", ["error: done did not rise by 2.65e-6 s"])
    assert plot_codes.main([str(tmp_path / "codes.png"), f"tt,25={folder}"]) == 1
    assert not (tmp_path / "codes.png").exists()


def test_search_plot_is_written(tmp_path):
    table = tmp_path / "search.txt"
    write_search(table, search_waveforms(0b0111, [-3.0, 2.0, 1.0, 4.0]))
    image = tmp_path / "search.png"
    assert plot_search.main([str(image), str(table)]) == 0
    assert image.stat().st_size > 1000


def test_noise_plot_is_written_and_fails_without_table(tmp_path):
    freq = log_sweep()
    table = tmp_path / "noise.txt"
    write_noise(table, freq, 30e-9 * numpy.sqrt(1 + 1e4 / freq), numpy.full(freq.size, 30e-9))
    image = tmp_path / "noise.png"
    assert plot_noise.main([str(image), str(table)]) == 0
    assert image.stat().st_size > 1000
    assert plot_noise.main([str(tmp_path / "other.png"), str(tmp_path / "absent.txt")]) == 1
