"""Loop-gain margin tests"""

import math
import shutil

import numpy
import pytest

from measure.loop_gain import main, margins, worst_figures
from measure.table import TableError

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def log_sweep(start=1e2, stop=3e9, points_per_decade=40):
    count = int(points_per_decade * math.log10(stop / start)) + 1
    return numpy.logspace(math.log10(start), math.log10(stop), count)


def two_pole(freq, dc_gain, first_hz, second_hz):
    s = 1j * freq
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def write_loop(path, freq, loop):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" frequency loop_real loop_imag\n")
        for f, value in zip(freq, loop):
            handle.write(f" {f:.10e} {value.real:.10e} {value.imag:.10e}\n")


def exact_two_pole_margin(dc_gain, first_hz, second_hz):
    # Solve |T| = 1 by bisection on a log axis, then take 180 + phase
    low, high = math.log(first_hz), math.log(dc_gain * first_hz * 10)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(two_pole(numpy.array([math.exp(middle)]), dc_gain, first_hz, second_hz)[0]) > 1:
            low = middle
        else:
            high = middle
    crossing = math.exp(low)
    return 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))


def test_two_pole_phase_margin():
    # Read a known margin to a tenth of a degree
    freq = log_sweep()
    result = margins(freq, two_pole(freq, 1000, 1e5, 1e8))
    assert result["phase_margin_deg"] == pytest.approx(exact_two_pole_margin(1000, 1e5, 1e8), abs=0.1)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_margin_is_not_the_phase_itself():
    # Catch a margin read as the phase or with its sign swapped
    freq = log_sweep()
    result = margins(freq, two_pole(freq, 1000, 1e5, 2e8))
    assert 60 < result["phase_margin_deg"] < 80


def test_three_pole_gain_margin():
    # Phase reaches -180 at sqrt(3) times the pole, where the gain is 4/8
    freq = log_sweep()
    loop = 4 / (1 + 1j * freq / 1e7) ** 3
    result = margins(freq, loop)
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert not result["gain_margin_beyond_sweep"]


def test_gain_margin_beyond_sweep_is_a_bound():
    freq = log_sweep()
    result = margins(freq, two_pole(freq, 1000, 1e5, 1e8))
    assert result["gain_margin_beyond_sweep"]
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(two_pole(freq, 1000, 1e5, 1e8)[-1])))


def test_in_band_crossing_above_0_db_is_a_lower_margin():
    # A high-Q pole pair at 4 MHz takes the phase past -180 degrees while the loop gain is
    # 50 to 60 dB, and it turns back before the 48 MHz crossing; the gain margin is read at
    # the 250 MHz crossing, 20.9 dB below unity, and the in-band one, 14.7 dB above, is the
    # lower margin
    freq = log_sweep()
    s = 1j * freq
    resonance = 4e6
    loop = 3000 / (1 + s / 1e5) / (1 + s / 4e6) * (1 + s / 3e7) / (1 + s / 3e8) ** 2
    loop = loop * (s * s + resonance * s / 0.3 + resonance ** 2) / (s * s + resonance * s / 10 + resonance ** 2)
    result = margins(freq, loop)
    assert result["gain_margin_db"] == pytest.approx(20.94, abs=0.3)
    assert not result["gain_margin_beyond_sweep"]
    assert result["lower_gain_margin_db"] == pytest.approx(14.71, abs=0.3)


def test_no_lower_margin_without_an_in_band_crossing():
    freq = log_sweep()
    loop = 4 / (1 + 1j * freq / 1e7) ** 3
    assert margins(freq, loop)["lower_gain_margin_db"] is None


def test_every_crossing_is_read():
    # A loop that crosses 0 dB three times keeps the least margin, not the first or last
    freq = log_sweep()
    s = 1j * freq
    loop = 3000 / (1 + s / 1e5) * (1 + s / 3e6) / (1 + s / 1e6) / (1 + s / 3e8) ** 2
    loop = loop * (1 + 0.9 * (s / 2e7) / (1 + s / 1e7 + (s / 2e7) ** 2))
    gain = 20 * numpy.log10(numpy.abs(loop))
    changes = numpy.count_nonzero(numpy.diff(numpy.sign(gain)))
    result = margins(freq, loop)
    assert len(result["crossings"]) == changes
    assert result["phase_margin_deg"] == pytest.approx(min(margin for _, margin in result["crossings"]))


def test_phase_a_turn_away_is_anchored():
    freq = log_sweep()
    loop = two_pole(freq, 1000, 1e5, 1e8)
    shifted = margins(freq, loop * numpy.exp(2j * math.pi))
    assert shifted["phase_margin_deg"] == pytest.approx(margins(freq, loop)["phase_margin_deg"])


def test_no_crossing_fails():
    freq = log_sweep()
    with pytest.raises(TableError):
        margins(freq, 0.5 / (1 + 1j * freq / 1e6))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_several_loops_in_both_orders(tmp_path, order):
    freq = log_sweep()
    loops = [two_pole(freq, 1000, 1e5, 1e8), two_pole(freq, 1000, 1e5, 3e8)]
    names = ["one", "two"]
    for index in order:
        write_loop(tmp_path / f"loop_differential_{names[index]}.txt", freq, loops[index])
    write_loop(tmp_path / "loop_common_one.txt", freq, two_pole(freq, 100, 1e5, 3e7))
    figures, lines = worst_figures(str(tmp_path))
    assert figures["pm_deg"] == pytest.approx(exact_two_pole_margin(1000, 1e5, 1e8), abs=0.1)
    assert figures["cm_pm_deg"] == pytest.approx(exact_two_pole_margin(100, 1e5, 3e7), abs=0.1)
    assert len(lines) == 3


def test_missing_tables_fail(tmp_path):
    assert main([str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    shutil.copy(f"{CASES}/loop_differential_garbled.txt", tmp_path)
    assert main([str(tmp_path)]) == 1


def test_unknown_mode_fails(tmp_path):
    freq = log_sweep()
    write_loop(tmp_path / "loop_sideways_one.txt", freq, two_pole(freq, 1000, 1e5, 1e8))
    assert main([str(tmp_path)]) == 1


def test_loop_positive_at_dc_reads_the_phase_turned_from_180():
    # -K / ((1 - s/p0)(1 + s/p2)) has one open-loop right-half-plane pole and is stable
    # closed for K > 1 and p2 > p0, with the margin atan(wc/p0) - atan(wc/p2)
    freq = log_sweep()
    s = 1j * freq
    loop = -100 / ((1 - s / 1e5) * (1 + s / 1e8))
    low, high = math.log(1e5), math.log(1e9)
    for _ in range(200):
        middle = math.exp((low + high) / 2)
        if 100 / math.hypot(1, middle / 1e5) / math.hypot(1, middle / 1e8) > 1:
            low = math.log(middle)
        else:
            high = math.log(middle)
    crossing = math.exp(low)
    expected = math.degrees(math.atan(crossing / 1e5) - math.atan(crossing / 1e8))
    result = margins(freq, loop)
    assert result["positive_at_dc"]
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.1)


def test_loop_positive_at_dc_turning_the_wrong_way_has_no_margin():
    # The same loop with its pole in the left half plane turns down from 180 degrees
    freq = log_sweep()
    s = 1j * freq
    result = margins(freq, -100 / ((1 + s / 1e5) * (1 + s / 1e8)))
    assert result["phase_margin_deg"] < 0
