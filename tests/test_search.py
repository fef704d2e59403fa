"""Search decision tests"""

import numpy
import pytest

from measure.search import COLUMNS, decisions, main, search_code
from measure.table import TableError

CASES = __file__.rsplit("/", 1)[0] + "/cases"
PERIOD = 1 / 24e6
SUPPLY = 1.2
STEP = 1e-9


def search_waveforms(kept_bits, margins_mv, start=100e-9, update_periods=1.5):
    # Build a search with each bit's latch edge, trial bits and replica margin
    # The logic's registered decision reaches the trial code 1.5 periods after the edge.
    stop = start + 50 * PERIOD
    time = numpy.arange(0.0, stop, STEP)
    threshold = numpy.full(time.size, 0.5)
    replica = numpy.full(time.size, 0.1)
    latch = numpy.zeros(time.size)
    bits = [numpy.zeros(time.size) for _ in range(4)]
    done = numpy.zeros(time.size)
    trial = 0
    for order, bit in enumerate((3, 2, 1, 0)):
        begin = start + 12 * order * PERIOD
        edge = begin + 10.5 * PERIOD
        update = edge + update_periods * PERIOD
        trial |= 1 << bit
        for weight in range(4):
            bits[weight][(time >= begin) & (time < update)] = SUPPLY * (trial >> weight & 1)
        replica[(time >= begin) & (time < edge + PERIOD)] = 0.5 + margins_mv[order] * 1e-3
        latch[(time >= edge) & (time < edge + PERIOD)] = SUPPLY
        if not kept_bits >> bit & 1:
            trial &= ~(1 << bit)
        for weight in range(4):
            bits[weight][time >= update] = SUPPLY * (trial >> weight & 1)
    done[time >= start + 48 * PERIOD] = SUPPLY
    decision = numpy.zeros(time.size)
    return [time, replica, threshold, latch, decision, *bits, done]


def write_search(path, columns):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + " ".join(COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


@pytest.mark.parametrize("code", [0b0111, 0b1000, 0b1010, 0b0101])
def test_code_and_trials(code):
    # Follow the trial code through the search in both bit orders
    records = decisions(search_waveforms(code, [3.0, -2.0, 1.0, -4.0]))
    assert [record["bit"] for record in records] == [3, 2, 1, 0]
    assert search_code(records) == code
    assert records[0]["trial"] == 8
    assert records[1]["trial"] == (code & 8) | 4


@pytest.mark.parametrize("update_periods", [0.5, 1.5])
def test_decision_delay(update_periods):
    # Read each decision once it reaches the trial code, early or late
    records = decisions(search_waveforms(0b0111, [-3.0, 2.0, 5.0, 1.0], update_periods=update_periods))
    assert [record["kept"] for record in records] == [0, 1, 1, 1]
    assert search_code(records) == 0b0111


def test_margins_keep_their_sign():
    records = decisions(search_waveforms(0b0110, [-3.0, 2.0, 5.0, -1.0]))
    margins = [round(1e3 * (record["replica_v"] - record["threshold_v"]), 3) for record in records]
    assert margins == [-3.0, 2.0, 5.0, -1.0]


def test_missing_comparison_fails():
    columns = search_waveforms(0b0111, [1.0] * 4)
    columns[3][columns[0] > 100e-9 + 46 * PERIOD] = 0.0
    with pytest.raises(TableError):
        decisions(columns)


def test_missing_done_fails():
    columns = search_waveforms(0b0111, [1.0] * 4)
    columns[9][:] = 0.0
    with pytest.raises(TableError):
        decisions(columns)


def test_table_is_read_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write_search(tmp_path / "search.txt", search_waveforms(0b1001, [4.0, -4.0, -4.0, 4.0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["search_code"]) == 9
    assert float(printed["margin_bit2_mv"]) == pytest.approx(-4.0, abs=1e-3)


def test_missing_table_fails(tmp_path):
    assert main([str(tmp_path / "absent.txt")]) == 1


def test_wrong_header_fails():
    assert main([f"{CASES}/search_wrong_header.txt"]) == 1
