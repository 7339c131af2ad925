import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lawdq import blocks

SCRIPT = Path(__file__).resolve().parents[1] / "model" / "budget.py"
spec = importlib.util.spec_from_file_location("budget", SCRIPT)
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def trapezoid(height, edge=20.0, start=100.0, length=1000):
    grid = np.arange(length, dtype=float)
    return height * np.interp(grid, [0, start, start + edge, start + 100, start + 100 + edge, length],
                              [0, 0, 1, 1, 0, 0])


def parameters(victim, xtalk, **changes):
    found = {"pulse_step_ps": 1.0, "pulse_victim_v": victim, "pulse_xtalk_v": xtalk, "vref_v": 0.15}
    return found | changes


def test_no_isi_no_spread():
    assert budget.crossing_spread_ps(parameters(trapezoid(0.3), trapezoid(0.0))) == pytest.approx(0.0, abs=0.05)


def test_crosstalk_spread_known_answer():
    # with both neighbours resting high a rising victim edge crosses 4 ps early and a falling one
    # 4 ps late: 0.06 + 0.3 f = 0.15 at f = 0.3 of a 20 ps edge, against 0.5 alone
    spread = budget.crossing_spread_ps(parameters(trapezoid(0.3), trapezoid(0.03)))
    assert spread == pytest.approx(8.0, abs=0.1)


def test_pulse_step_must_divide_the_ui():
    with pytest.raises(ValueError):
        budget.crossing_spread_ps(parameters(trapezoid(0.3), trapezoid(0.0), pulse_step_ps=0.3))


def test_figures_read_and_garbled(tmp_path):
    good = tmp_path / "train.txt"
    good.write_text("training table\neye_ps = 61.5\nresidual_skew_ps = 1.2\nbit3_code = 31\n")
    assert budget.read_figures([good]) == {"eye_ps": 61.5, "residual_skew_ps": 1.2, "bit3_code": 31.0}
    bad = tmp_path / "bad.txt"
    bad.write_text("eye_ps = 61..5\n")
    with pytest.raises(ValueError):
        budget.read_figures([bad])


def synthetic(tmp_path, qdly_errors):
    values = {"corner": "ss_hot", "vdd_v": 0.665, "pulse_step_ps": 1.0, "vref_v": 0.15, "jitter_ps": 1.0,
              "draws": 2, "pulse_victim_v": trapezoid(0.3), "pulse_xtalk_v": trapezoid(0.03),
              "pulse_strobe_v": trapezoid(0.3), "rx_tau_ps": 24.0, "data_delay_rise_ps": 250.0,
              "data_delay_fall_ps": 254.0, "rx_trim_mv": np.arange(-31, 32) * 3.2, "dqs_delay_rise_ps": 31.0,
              "dqs_delay_fall_ps": 30.0, "strobe_delay_rise_ps": 244.0, "strobe_delay_fall_ps": 245.0,
              "dqs_trim_mv": np.arange(-31, 32) * 3.0, "dqs_duty_ps": 1.0 + np.arange(-31, 32) * 0.2,
              "dly_table_ps": 80 + 1.5 * np.arange(64),
              "dly_rise_table_ps": 79 + 1.5 * np.arange(64), "dly_fall_table_ps": 81 + 1.5 * np.arange(64),
              "qdly_table_ps": 30 + 0.8 * np.arange(64),
              "sa_aperture_rise_ps": 2.0, "sa_aperture_fall_ps": 0.5, "sa_slope_v_per_ps": 0.03,
              "sa_trim_mv": np.arange(-15, 16) * 6.0, "sa_resolve_ps": 40.0, "rx_wake_ns": 0.2}
    for name, width in blocks.DRAWN.items():
        values[name] = np.zeros((2, width))
    values["draw_qdly_error_ps"] = np.array(qdly_errors)
    path = tmp_path / "parameters.txt"
    path.write_text(blocks.format_parameters(values))
    return blocks.read_parameters(path)


def rows_by_item(rows):
    return {item.strip(): (value, note) for item, _, value, note in rows}


def test_timing_items_known_answers(tmp_path):
    # working copy +-2 ps against masters whose mean is +-1 ps: the lock takes back half of it
    values = synthetic(tmp_path, [[0.5, 1.5, 2.0, 1.0], [-0.5, -1.5, -2.0, -1.0]])
    rows = rows_by_item(budget.timing(values, {"eye_ps": 60.0, "residual_skew_ps": 2.0}))
    assert rows["strobe code, one step"][0] == pytest.approx(1.5)
    assert rows["qdly lock, one step"][0] == pytest.approx(0.8)
    # half of a 0.2 ps step of the strobe's duty
    assert rows["strobe DCD after the rx_dqs trim, one step"][0] == pytest.approx(0.1)
    assert rows["qdly copy mismatch, 3 sigma"][0] == pytest.approx(3.0)
    assert rows["sampling-point error"][0] == pytest.approx(1.5 + 0.8 + 0.1 + 3.0)
    # 1.5 ps of aperture difference and 3 mV over 30 mV/ps
    assert rows["sampler aperture and set-up"][0] == pytest.approx(1.6)
    assert rows["added by rx, gate and dly"][0] == pytest.approx(40.0 - 8.0, abs=0.1)
    margins = [value for item, _, value, note in budget.timing(values, {"eye_ps": 60.0, "residual_skew_ps": 2.0})
               if item.startswith("margin")]
    assert margins == pytest.approx([22.5 - 1.0 - 5.4 - 1.6, 30.0 - 1.0 - 5.4 - 1.6])


@pytest.mark.parametrize("errors, expected", [
    ([[0.0, 0.0, 1.0, 0.0], [0.0, 0.0, -1.0, 0.0]], 3.0),
    ([[0.0, 0.0, 0.0, 1.0], [0.0, 0.0, 0.0, -1.0]], 3.0),
    ([[1.0, 1.0, 0.0, 0.0], [-1.0, -1.0, 0.0, 0.0]], 3.0),
    ([[2.0, 0.0, 0.0, 0.0], [-2.0, 0.0, 0.0, 0.0]], 3.0),
    ([[0.0, 2.0, 0.0, 0.0], [0.0, -2.0, 0.0, 0.0]], 3.0),
    ([[1.0, 1.0, 1.0, 1.0], [-1.0, -1.0, -1.0, -1.0]], 0.0),
    ([[1.0, 1.0, -1.0, 1.0], [-1.0, -1.0, 1.0, -1.0]], 6.0),
    ([[1.0, 1.0, 1.0, -1.0], [-1.0, -1.0, -1.0, 1.0]], 6.0),
])
def test_copy_mismatch_counts_the_masters(errors, expected):
    assert budget.copy_mismatch_ps(errors) == pytest.approx(expected)


def test_copy_mismatch_needs_both_masters_and_both_rails():
    assert budget.copy_mismatch_ps(np.zeros((2, 4))) is None
    with pytest.raises(ValueError):
        budget.copy_mismatch_ps([[1.0, -1.0], [-1.0, 1.0]])
    with pytest.raises(ValueError):
        budget.copy_mismatch_ps([[1.0, -1.0, 0.5], [-1.0, 1.0, -0.5]])


def test_missing_figures_are_not_zero(tmp_path):
    values = synthetic(tmp_path, np.zeros((2, 4)))
    rows = rows_by_item(budget.timing(values, {}))
    assert rows["eye width at the sampler input"][0] is None
    assert rows["qdly copy mismatch, 3 sigma"][0] is None
    assert rows["sampling-point error"][0] is None
    assert rows["margin each side of the sampling point"][0] is None
    energy = rows_by_item(budget.energy({"rx_power_uw": 283.0}))
    assert energy["rx_dq"][0] == pytest.approx(0.0283)
    assert energy["total at tt"][0] is None
    assert "no figure" in budget.table("energy", budget.energy({}), "pJ/b")


def test_main_prints_both_budgets(tmp_path, capsys):
    synthetic(tmp_path, np.zeros((2, 4)))
    figures = tmp_path / "train.txt"
    figures.write_text("eye_ps = 58\nresidual_skew_ps = 1.4\nenergy_pj = 0.07\n")
    budget.main([str(tmp_path / "parameters.txt"), str(figures)])
    out = capsys.readouterr().out
    assert "corner ss_hot" in out and "58.00 ps" in out and "0.07 pJ/b" in out
