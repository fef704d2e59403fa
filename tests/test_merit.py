"""Figure of merit tests"""

import math

import pytest

from measure.merit import amplitude_at_im3, main, merit
from measure.runs import figure, labelled, read_figures
from measure.table import TableError


def third_order(amplitude, reference=0.1, reference_dbc=-84.0):
    # IM3 that rises 2 dB for each dB of tone
    return reference_dbc + 40 * math.log10(amplitude / reference)


def write_run(folder, lines, post=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if post is not None:
        (folder / "post.log").write_text("\n".join(post) + "\n")
    return str(folder)


def test_level_on_a_third_order_slope():
    # Interpolate in dB to the exact level of a pure cubic
    points = [(amplitude, third_order(amplitude)) for amplitude in (0.2, 0.3, 0.4)]
    expected = 0.1 * 10 ** (24 / 40)
    assert amplitude_at_im3(points) == pytest.approx(expected, rel=1e-9)


def test_level_in_either_order():
    points = [(0.4, -55.0), (0.2, -70.0), (0.3, -62.0)]
    assert amplitude_at_im3(points) == pytest.approx(amplitude_at_im3(list(reversed(points))))
    assert 0.3 < amplitude_at_im3(points) < 0.4


def test_unbracketed_level_fails():
    with pytest.raises(TableError):
        amplitude_at_im3([(0.2, -75.0), (0.3, -68.0)])


def test_energy_and_range():
    # 3 mW over three poles at 4 MHz is 250 pJ; 1 V peak over 70.7 uV rms is 80 dB
    result = merit(3e-3, 4e6, math.sqrt(0.5) * 1e-4, 1.0)
    assert result["energy_per_pole_pj"] == pytest.approx(250.0)
    assert result["dynamic_range_db"] == pytest.approx(80.0)
    assert result["merit_aj"] == pytest.approx(250e-12 / 1e8 * 1e18)


def test_twice_the_noise_costs_6_db():
    low = merit(3e-3, 4e6, 50e-6, 0.3)
    high = merit(3e-3, 4e6, 100e-6, 0.3)
    assert low["dynamic_range_db"] - high["dynamic_range_db"] == pytest.approx(20 * math.log10(2))
    assert high["merit_aj"] == pytest.approx(4 * low["merit_aj"])


def test_run_figures_take_post_log_and_fail_on_errors(tmp_path):
    folder = write_run(tmp_path / "good", ["code = 7", "Note: done"], ["fc_mhz = 3.99"])
    assert read_figures(folder) == {"code": 7.0, "fc_mhz": 3.99}
    failed = write_run(tmp_path / "bad", ["code = 7", "error: done did not rise by 2.65e-6 s"])
    with pytest.raises(TableError):
        read_figures(failed)
    with pytest.raises(TableError):
        figure(folder, "im3_dbc")
    with pytest.raises(TableError):
        read_figures(str(tmp_path / "absent"))


def test_labels_must_be_given():
    assert labelled(["0.2=run"]) == [("0.2", "run")]
    with pytest.raises(TableError):
        labelled(["run"])


def test_whole_command(tmp_path, capsys):
    power = write_run(tmp_path / "power", ["idle_mw = 3.0", "total_mw = 3.3"])
    tune = write_run(tmp_path / "tune", ["code = 7"], ["fc_mhz = 4.0"])
    noise = write_run(tmp_path / "noise", ["code = 7"], ["input_rms_uv = 70.71068"])
    runs = [f"{amplitude}={write_run(tmp_path / str(amplitude), ['x = 1'], [f'im3_dbc = {third_order(amplitude)}'])}"
            for amplitude in (0.2, 0.4)]
    assert main(["--power", power, "--tune", tune, "--noise", noise, *runs]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["energy_per_pole_pj"]) == pytest.approx(250.0)
    assert float(printed["tone_at_im3_mv"]) == pytest.approx(1e3 * 0.1 * 10 ** (24 / 40), rel=1e-6)


def test_missing_run_fails(tmp_path):
    assert main(["--power", str(tmp_path), "--tune", str(tmp_path), "--noise", str(tmp_path), f"0.2={tmp_path}"]) == 1
