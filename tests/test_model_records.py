"""Model record tests"""

import os

import pytest

from measure.model_records import drift_rows, im3_agreement, model_im3, read_codes, slopes
from measure.table import TableError


def write_codes(path, model_mhz, transistor_mhz):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("code,model_fc_mhz,model_peaking_db,model_stopband_db,"
                     "transistor_fc_mhz,transistor_peaking_db,transistor_stopband_db,error_pct\n")
        for code, (model, transistor) in enumerate(zip(model_mhz, transistor_mhz)):
            handle.write(f"{code},{model},0.1,29,{transistor},0.1,29,{100 * (model / transistor - 1)}\n")


def test_incomplete_codes_fail(tmp_path):
    write_codes(tmp_path / "codes.csv", [4.0] * 15, [4.0] * 15)
    with pytest.raises(TableError, match="0 to 15"):
        read_codes(tmp_path / "codes.csv")


def test_drift_holds_the_code_of_25_c(tmp_path):
    # The code nearest 4 MHz at 25 C is held at every temperature
    for temp, scale in ((-40, 1.01), (25, 1.0), (125, 0.98)):
        cutoffs = [scale * (5.2 - 0.13 * code) for code in range(16)]
        write_codes(tmp_path / "spec" / "model" / f"tt_temp_{temp}.0" / "codes.csv", cutoffs, cutoffs)
    held, rows = drift_rows(str(tmp_path))
    assert held == 9
    assert [row[0] for row in rows] == [-40, 25, 125]
    assert rows[0][1] == pytest.approx(1.01 * (5.2 - 0.13 * 9))


def test_drift_needs_25_c(tmp_path):
    write_codes(tmp_path / "spec" / "model" / "tt_temp_50.0" / "codes.csv", [4.0] * 16, [4.0] * 16)
    with pytest.raises(TableError, match="25 C"):
        drift_rows(str(tmp_path))


def test_third_order_slope_is_two():
    points = [(0.05, -100.0), (0.1, -100.0 + 2 * 6.0206)]
    assert slopes(points)[0][1] == pytest.approx(2.0, abs=1e-3)


def test_model_im3_reads_the_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("running im3_model_50mv\nim3_50mv_dbc = -106.9\nim3_floor_50mv_dbc = -177.3\n")
    model, floor = model_im3(str(log))
    assert model == [(0.05, -106.9)]
    assert floor == [(0.05, -177.3)]


def test_model_im3_without_figures_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("running im3_model_50mv\n")
    with pytest.raises(TableError):
        model_im3(str(log))


def test_im3_agreement_takes_the_worst_amplitude():
    # 1.0 dB off at 50 mV and 2.5 dB at 200 mV, in both orders of the lists
    model = [(0.05, -101.0), (0.1, -90.5), (0.2, -81.2)]
    transistor = [(0.05, -102.0), (0.1, -91.2), (0.2, -83.7)]
    for first, second in ((model, transistor), (model[::-1], transistor[::-1])):
        volts, difference, agrees = im3_agreement(first, second, [0.05, 0.1, 0.2], 3.0)
        assert volts == 0.2
        assert difference == pytest.approx(2.5)
        assert agrees


def test_im3_agreement_fails_beyond_the_limit():
    model = [(0.05, -97.0), (0.1, -90.5)]
    transistor = [(0.05, -102.0), (0.1, -91.2)]
    volts, difference, agrees = im3_agreement(model, transistor, [0.05, 0.1], 3.0)
    assert volts == 0.05 and difference == pytest.approx(5.0) and not agrees


def test_im3_agreement_needs_every_amplitude():
    with pytest.raises(TableError, match="200 mV"):
        im3_agreement([(0.05, -101.0)], [(0.05, -102.0), (0.2, -83.7)], [0.05, 0.2], 3.0)
