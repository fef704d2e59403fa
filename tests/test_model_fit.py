"""Model fit tests"""

import math
import os

import numpy
import pytest

from measure import model_fit
from measure.model_fit import compare, fit_bank, fit_limit, fit_opamp, main, read_blocks, read_transfer, summary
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


def test_limit_fit_recovers_tanh():
    # Recover the soft limit of u = vlimit tanh(A0 x / vlimit)
    # The cubic fit takes the fifth-order term in too, which costs a few percent at 0.4 V.
    outputs = numpy.linspace(-0.4, 0.4, 9)
    inputs = 1.4 * numpy.arctanh(outputs / 1.4) / 650
    gain_dc, limit = fit_limit(inputs, outputs)
    assert gain_dc == pytest.approx(650, rel=2e-3)
    assert limit == pytest.approx(1.4, rel=0.05)


def test_limit_fit_refuses_an_expanding_gain():
    # A gain that rises with swing is not a soft limit
    with pytest.raises(TableError):
        fit_limit(*read_transfer(os.path.join(CASES, "model_transfer_expanding.log")))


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
    result = model_fit.fit(str(tmp_path))
    text = (tmp_path / "parameters.txt").read_text()
    assert "r_unit=8000 " in text
    assert result["c13_unit_ff"] == pytest.approx(233, rel=1e-6)
    assert result["opamp_pole2_mhz"] == pytest.approx(11, rel=1e-3)
