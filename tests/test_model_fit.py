"""Model fit tests"""

import math
import os

import numpy
import pytest

from measure import model_fit
from measure.model_fit import (compare, equation_errors, equation_gain, error_cubic, fit_bank, fit_keeper, fit_opamp,
                               fit_opamp_distortion, keeper_law, main, read_blocks, read_keeper, read_opamp_distortion,
                               read_parameters, summary)
from measure.table import TableError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_pole(freq, gain_dc, pole1, pole2):
    s = 2j * math.pi * numpy.asarray(freq)
    return gain_dc / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def low_pass_table(path, corner_hz):
    freq = numpy.logspace(5, math.log10(3e7), 250)
    gain = -10 * numpy.log10(1 + (freq / corner_hz) ** 6)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" frequency gain\n")
        for f, g in zip(freq, gain):
            handle.write(f" {f:.8e} {g:.8e}\n")


def test_bank_fit_finds_fixed_and_unit():
    # Recover C0 and dC of a straight bank
    caps = {code: 5.5e-12 + code * 233e-15 for code in range(16)}
    fixed, unit, residual = fit_bank(caps)
    assert fixed == pytest.approx(5.5e-12, rel=1e-9)
    assert unit == pytest.approx(233e-15, rel=1e-9)
    assert residual < 1e-20


def test_bank_fit_reports_a_missing_bit_as_residual():
    # A bit 3 with seven units shows as a residual near half a unit
    caps = {code: 5.5e-12 + (code - (code >= 8)) * 233e-15 for code in range(16)}
    assert fit_bank(caps)[2] > 100e-15


def test_opamp_fit_finds_gain_and_poles():
    # Recover a known two-pole op-amp
    freq = numpy.logspace(4, math.log10(2e8), 200)
    gain_dc, pole1, pole2, error = fit_opamp(freq, two_pole(freq, 650, 0.65e6, 11e6))
    assert gain_dc == pytest.approx(650, rel=1e-3)
    assert pole1 == pytest.approx(0.65e6, rel=1e-3)
    assert pole2 == pytest.approx(11e6, rel=1e-3)
    assert error < 1e-3


def test_opamp_fit_refuses_complex_poles():
    # A resonant pair has no real poles to give the model
    freq = numpy.logspace(4, math.log10(2e8), 200)
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * 4e6
    gain = 650 / (1 + s * 0.2 / w0 + (s / w0) ** 2)
    with pytest.raises(TableError):
        fit_opamp(freq, gain)


def test_opamp_fit_needs_a_low_start():
    # No DC gain from a sweep that starts near the cutoff
    freq = numpy.logspace(6, 8, 50)
    with pytest.raises(TableError):
        fit_opamp(freq, two_pole(freq, 650, 0.65e6, 11e6))


def keeper_table(path, current, pinch, slope):
    node = numpy.arange(-0.3, 0.3 + 1e-9, 0.005)
    values = keeper_law(node, current, pinch, slope)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" v-sweep node current\n")
        for w, i in zip(node, values):
            handle.write(f" {0.36 + w:.10e} {w:.10e} {i:.10e}\n")


def test_keeper_fit_recovers_its_law():
    # Recover Is, xp and vt of a keeper near the virtual ground's level
    node = numpy.arange(-0.3, 0.3 + 1e-9, 0.005)
    current, pinch, slope, error = fit_keeper(node, keeper_law(node, 2.8e-9, 0.73, 0.025))
    assert current == pytest.approx(2.8e-9, rel=0.01)
    assert pinch == pytest.approx(0.73, abs=0.02)
    assert slope == pytest.approx(0.025, rel=0.01)
    assert error < 1e-3


def test_keeper_fit_refuses_a_resistor():
    # A straight line has no saturation for the keeper law
    node = numpy.arange(-0.3, 0.3 + 1e-9, 0.005)
    with pytest.raises(TableError):
        fit_keeper(node, node / 10e6)


def test_keeper_fit_refuses_a_reversed_current():
    # A current read with the wrong sign falls as the node rises
    node = numpy.arange(-0.3, 0.3 + 1e-9, 0.005)
    with pytest.raises(TableError, match="falls"):
        fit_keeper(node, -keeper_law(node, 2.8e-9, 0.73, 0.025))


def test_keeper_fit_needs_both_sides():
    # A sweep that stops at the virtual ground cannot show the saturation
    node = numpy.arange(-0.05, 0.3 + 1e-9, 0.005)
    with pytest.raises(TableError, match="cover"):
        fit_keeper(node, keeper_law(node, 2.8e-9, 0.73, 0.025))


def test_keeper_table_is_read(tmp_path):
    keeper_table(tmp_path / "keeper.txt", 2.8e-9, 0.73, 0.025)
    node, current = read_keeper(str(tmp_path / "keeper.txt"))
    assert node.size == 121
    assert current[-1] == pytest.approx(float(keeper_law(0.3, 2.8e-9, 0.73, 0.025)), rel=1e-6)


def test_garbled_keeper_table_fails():
    with pytest.raises(TableError):
        read_keeper(os.path.join(CASES, "model_keeper_garbled.txt"))


def opamp_record(cubic, gain=-500.0, pole_hz=0.65e6, product_share=1e-4):
    """Return time, output and error voltage of an op-amp with e = u/H - k3 u^3, 1 and 1.2 MHz tones."""
    time = numpy.arange(2501) * 2e-9 + 2e-6
    transfer = {frequency: gain / (1 + 1j * frequency / pole_hz) for frequency in (0.8e6, 1.0e6, 1.2e6, 1.4e6)}
    # tones and a small product of the filter's own, each with its linear error voltage
    parts = {1.0e6: 0.09 * numpy.exp(0.4j), 1.2e6: 0.095 * numpy.exp(-1.1j),
             0.8e6: 0.09 * product_share * numpy.exp(2.0j), 1.4e6: 0.09 * product_share * numpy.exp(-0.7j)}
    output = sum((amplitude * numpy.exp(2j * math.pi * frequency * time)).real for frequency, amplitude in parts.items())
    error = sum((amplitude / transfer[frequency] * numpy.exp(2j * math.pi * frequency * time)).real
                for frequency, amplitude in parts.items())
    return time, output, error - cubic * output ** 3, transfer


def test_error_cubic_recovers_its_coefficient():
    # Recover k3 at both products, with the filter's own products removed through H
    time, output, error, transfer = opamp_record(-3.4e-4)
    low, high = error_cubic(time, output, error, transfer)
    assert low == pytest.approx(-3.4e-4, rel=1e-3)
    assert high == pytest.approx(-3.4e-4, rel=1e-3)


def test_error_cubic_keeps_its_sign():
    # An expanding and a compressing op-amp give opposite signs
    for cubic in (2e-4, -2e-4):
        time, output, error, transfer = opamp_record(cubic)
        low, high = error_cubic(time, output, error, transfer)
        assert low.real == pytest.approx(cubic, rel=1e-3)
        assert high.real == pytest.approx(cubic, rel=1e-3)


def test_error_cubic_needs_each_product_in_the_ac_run():
    time, output, error, transfer = opamp_record(-3.4e-4)
    del transfer[1.4e6]
    with pytest.raises(TableError, match="AC ratio"):
        error_cubic(time, output, error, transfer)


def test_error_cubic_refuses_a_short_window():
    # 4 us holds no whole period of the 200 kHz spacing
    time, output, error, transfer = opamp_record(-3.4e-4)
    with pytest.raises(TableError):
        error_cubic(time[:2000], output[:2000], error[:2000], transfer)


def test_opamp_distortion_takes_the_mean(tmp_path):
    # Three op-amps of -2, -3 and -4 x 1e-4 give the model -3 x 1e-4
    records = [opamp_record(cubic) for cubic in (-2e-4, -3e-4, -4e-4)]
    time = records[0][0]
    mean, rows = fit_opamp_distortion(time, [r[1] for r in records], [r[2] for r in records], [r[3] for r in records])
    assert mean == pytest.approx(-3e-4, rel=1e-3)
    assert rows[2][0].real == pytest.approx(-4e-4, rel=1e-3)


def write_opamp_distortion(folder, records):
    with open(folder / "opamp_distortion_ac.txt", "w", encoding="ascii") as handle:
        names = [f"{kind}{number}_{part}" for number in (1, 2, 3) for kind in ("u", "e") for part in ("re", "im")]
        handle.write(" frequency " + " ".join(names) + "\n")
        for frequency in (0.8e6, 1.0e6, 1.2e6, 1.4e6):
            values = []
            for _, _, _, transfer in records:
                values += [transfer[frequency].real, transfer[frequency].imag, 1.0, 0.0]
            handle.write(f" {frequency:.10e} " + " ".join(f"{value:.12e}" for value in values) + "\n")
    with open(folder / "opamp_distortion.txt", "w", encoding="ascii") as handle:
        handle.write(" time u1 u2 u3 e1 e2 e3\n")
        time = records[0][0]
        for index in range(time.size):
            row = [time[index]] + [r[1][index] for r in records] + [r[2][index] for r in records]
            handle.write(" " + " ".join(f"{value:.15e}" for value in row) + "\n")


def test_distortion_step_writes_the_coefficient(tmp_path):
    # The written tables give back the mean coefficient and the model card's line
    records = [opamp_record(cubic) for cubic in (-3e-4, -3e-4, -3e-4)]
    write_opamp_distortion(tmp_path, records)
    (tmp_path / "parameters.txt").write_text("r_unit=9600\n")
    assert main(["distortion", str(tmp_path)]) == 0
    text = (tmp_path / "parameters_distortion.txt").read_text()
    assert text.startswith("r_unit=9600 error_cubic=-0.0003")


def test_distortion_step_fails_on_a_missing_table(tmp_path):
    records = [opamp_record(-3e-4)] * 3
    write_opamp_distortion(tmp_path, records)
    (tmp_path / "parameters.txt").write_text("r_unit=9600\n")
    os.remove(tmp_path / "opamp_distortion.txt")
    assert main(["distortion", str(tmp_path)]) == 1


def test_garbled_opamp_distortion_fails(tmp_path):
    records = [opamp_record(-3e-4)] * 3
    write_opamp_distortion(tmp_path, records)
    with open(tmp_path / "opamp_distortion.txt", "a", encoding="ascii") as handle:
        handle.write(" 7.1e-06 0.1 nan\n")
    with pytest.raises(TableError):
        read_opamp_distortion(str(tmp_path))


def test_blocks_with_a_missing_code_fail():
    with pytest.raises(TableError, match="codes"):
        read_blocks(os.path.join(CASES, "model_passives_missing_code.log"))


def test_garbled_blocks_fail():
    with pytest.raises(TableError, match="unparsed"):
        read_blocks(os.path.join(CASES, "model_passives_garbled.log"))


def test_compare_takes_the_worst_code(tmp_path):
    # Code 3 disagrees by 2%, every other by 0.5%
    for code in range(16):
        corner = 5.2e6 - code * 0.13e6
        low_pass_table(tmp_path / f"transistor_code{code}.txt", corner)
        low_pass_table(tmp_path / f"model_code{code}.txt", corner * (1.02 if code == 3 else 1.005))
    result = summary(compare(str(tmp_path)))
    assert result["worst_code"] == 3
    assert result["fc_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert result["nearest_code"] == 9


def test_compare_fails_on_a_missing_table(tmp_path):
    low_pass_table(tmp_path / "model_code0.txt", 4e6)
    assert main(["compare", str(tmp_path), "--codes", "0"]) == 1


def test_parameters_are_written(tmp_path, monkeypatch):
    # Write the model card's parameters from blocks and a gain table
    lines = ["block resistor_ohm 8000", "block cross_farad 2e-12"]
    for name, fixed, unit in (("c13", 5.5e-12, 233e-15), ("l2", 5.2e-12, 220e-15), ("c2", 0.65e-12, 27e-15)):
        lines += [f"bank {name} {code} {fixed + code * unit:.6e}" for code in range(16)]
    (tmp_path / "passives.log").write_text("\n".join(lines) + "\n")
    freq = numpy.logspace(4, math.log10(2e8), 100)
    gain = two_pole(freq, 650, 0.65e6, 11e6)
    with open(tmp_path / "opamp_gain.txt", "w", encoding="ascii") as handle:
        handle.write(" frequency gain_re gain_im\n")
        for f, g in zip(freq, gain):
            handle.write(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n")
    keeper_table(tmp_path / "keeper.txt", 2.8e-9, 0.73, 0.025)
    result = model_fit.fit(str(tmp_path))
    text = (tmp_path / "parameters.txt").read_text()
    assert "r_unit=8000 " in text
    assert result["c13_unit_ff"] == pytest.approx(233, rel=1e-6)
    assert result["opamp_pole2_mhz"] == pytest.approx(11, rel=1e-3)
    assert "keeper_current=2.8" in text
    assert result["keeper_saturation_na"] == pytest.approx(2.8 * float(model_fit.softplus_squared(0.73)), rel=0.01)


CARD = {"r_unit": 9600.0, "c_cross2": 1.67e-12, "gain_dc": 695.0, "pole1_hz": 0.65e6, "pole2_hz": 10.5e6,
        "keeper_current": 2.8e-9, "keeper_pinch": 0.73, "keeper_slope": 0.025, "c13_fixed": 4.6e-12,
        "c13_unit": 194e-15, "l2_fixed": 4.35e-12, "l2_unit": 184e-15, "c2_fixed": 0.54e-12, "c2_unit": 22.9e-15}


def test_equations_give_the_ladder_gain_at_dc():
    # Ideal op-amps give u3 = vin, and the 100 ohm sources divide with the R/2 inputs
    card = dict(CARD, gain_dc=1e9, pole1_hz=1e12, pole2_hz=1e12)
    gain = equation_gain(card, 7, [1.0])
    assert abs(gain[0]) == pytest.approx(1 / (1 + 2 * 100 / 9600), rel=1e-6)


def test_equations_put_the_cutoff_near_4_mhz():
    # The fitted tt card puts code 7 within 1% of 4 MHz, and code 0 higher than code 15
    freq = numpy.logspace(5, math.log10(3e7), 1000)
    cutoff = {code: model_fit.cutoff_hz(list(freq), list(20 * numpy.log10(numpy.abs(equation_gain(CARD, code, freq)))))
              for code in (0, 7, 15)}
    assert cutoff[7] == pytest.approx(4.0e6, rel=0.01)
    assert cutoff[0] > cutoff[7] > cutoff[15]


def test_keepers_load_only_at_off_bits():
    # Code 15 has no off bit, so the keepers change nothing there
    freq = [4e6]
    assert equation_gain(CARD, 15, freq)[0] == pytest.approx(equation_gain(dict(CARD, keeper_current=0), 15, freq)[0])
    assert equation_gain(CARD, 0, freq)[0] != pytest.approx(equation_gain(dict(CARD, keeper_current=0), 0, freq)[0], rel=1e-5)


def model_tables(folder, shifted_code=None, shift=1.0):
    freq = numpy.logspace(5, math.log10(3e7), 500)
    (folder / "parameters.txt").write_text(" ".join(f"{name}={value:.10g}" for name, value in CARD.items()) + "\n")
    for code in range(16):
        # a shifted code reads as if its frequency axis were scaled
        gain = 20 * numpy.log10(numpy.abs(equation_gain(CARD, code, freq / (shift if code == shifted_code else 1.0))))
        with open(folder / f"model_code{code}.txt", "w", encoding="ascii") as handle:
            handle.write(" frequency gain\n")
            for f, g in zip(freq, gain):
                handle.write(f" {f:.10e} {g:.10e}\n")


def test_equation_check_passes_a_model_that_solves_them(tmp_path):
    model_tables(tmp_path)
    error, _ = equation_errors(str(tmp_path))
    assert abs(error) < 1e-6
    assert main(["equations", str(tmp_path)]) == 0


def test_equation_check_finds_a_code_off_its_equations(tmp_path):
    # Code 5 reads 0.4% low, as the compiled model of nine internal nodes once did
    model_tables(tmp_path, shifted_code=5, shift=0.996)
    error, code = equation_errors(str(tmp_path))
    assert code == 5
    assert error == pytest.approx(-0.4, abs=0.01)
    assert main(["equations", str(tmp_path)]) == 1


def test_garbled_model_card_fails(tmp_path):
    (tmp_path / "parameters.txt").write_text("r_unit=9600 gain_dc=high\n")
    with pytest.raises(TableError, match="unparsed"):
        read_parameters(str(tmp_path / "parameters.txt"))


def test_model_card_without_keepers_fails():
    card = {name: value for name, value in CARD.items() if not name.startswith("keeper")}
    with pytest.raises(TableError, match="keeper_current"):
        equation_gain(card, 7, [1e6])
