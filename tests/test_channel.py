import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "channel"))

import pulse_check  # noqa: E402
import target  # noqa: E402

DT = 0.5e-12


def triangle(t, centre, half_width=50e-12):
    return np.clip(1 - abs(t - centre) / half_width, 0, None)


def source_pulse(t):
    # 1 UI at 50 %, 30 ps edges, as the bench drives it
    rise = np.clip((t - 100e-12) / 30e-12, 0, 1)
    fall = np.clip((t - 200e-12) / 30e-12, 0, 1)
    return 0.5 * (rise - fall)


def write_pulse(path, t, v_source, v_pad):
    with open(path, "w") as f:
        f.write(" time              v(src1)           v(far1)          \n")
        for row in zip(t, v_source, v_pad):
            f.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def run_check(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, os.path.join(ROOT, "channel", "pulse_check.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# pulse comparison

def test_identical_pulses_agree():
    t = np.arange(0, 1e-9, DT)
    v = triangle(t, 400e-12)
    assert pulse_check.pulse_error_pct(v, v) == 0


def test_factor_of_two_both_orders():
    t = np.arange(0, 1e-9, DT)
    v = triangle(t, 400e-12)
    assert pulse_check.pulse_error_pct(2 * v, v) == pytest.approx(100)
    assert pulse_check.pulse_error_pct(v, 2 * v) == pytest.approx(50)


def test_shifted_pulse():
    t = np.arange(0, 1e-9, DT)
    # 10 ps on a 50 ps half-width triangle is 20 % of the peak
    error = pulse_check.pulse_error_pct(triangle(t, 410e-12), triangle(t, 400e-12))
    assert error == pytest.approx(20, abs=0.1)


def test_negative_difference_counts():
    t = np.arange(0, 1e-9, DT)
    v = triangle(t, 400e-12)
    assert pulse_check.pulse_error_pct(0.9 * v, v) == pytest.approx(10)


# target S21

def test_matched_lossless_line_is_a_delay():
    f = np.linspace(0, 20e9, 41)
    w = 2 * np.pi * np.maximum(f, 1.0)
    h = target.line_transfer(f, 1j * w * target.L0, 1j * w * target.C0,
                             r_source=40, c_driver=0, r_load=40, c_load=0)
    assert np.allclose(h, 0.5 * np.exp(-1j * w * target.FLIGHT), atol=1e-9)


def test_inverse_fft_delays_without_advance():
    t = np.arange(0, 2e-9, DT)
    v_source = source_pulse(t)

    def delay(f):
        return np.exp(-2j * np.pi * f * 200e-12)

    v = target.pulse_response(t, v_source, delay)
    assert np.allclose(v, source_pulse(t - 200e-12), atol=1e-3)


def test_dc_level():
    h = abs(target.victim_transfer(np.array([0.0]))[0])
    assert h == pytest.approx(target.R_ODT / (target.R_SOURCE + target.R_DC + target.R_ODT))


def test_loss_at_5ghz():
    assert 5.2 < target.loss_db() < 5.3
    assert abs(target.loss_db(target.single_transfer) - target.loss_db()) < 0.1


def test_coupling_is_reciprocal_and_symmetric():
    f = np.linspace(1e8, 10e9, 21)
    assert np.allclose(target.coupled_transfer(f, 0, 1), target.coupled_transfer(f, 1, 0))
    assert np.allclose(target.coupled_transfer(f, 0, 1), target.coupled_transfer(f, 2, 1))
    assert np.all(abs(target.coupled_transfer(f, 0, 1)) < 0.2 * abs(target.victim_transfer(f)))


# post script on files

def test_script_on_target_pulse(tmp_path):
    t = np.arange(0, 3e-9, DT)
    v_source = source_pulse(t)
    write_pulse(tmp_path / pulse_check.PULSE_FILE, t, v_source,
                target.pulse_response(t, v_source))
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "pulse_error_pct = 0.000"


def test_script_on_halved_pulse(tmp_path):
    t = np.arange(0, 3e-9, DT)
    v_source = source_pulse(t)
    write_pulse(tmp_path / pulse_check.PULSE_FILE, t, v_source,
                0.5 * target.pulse_response(t, v_source))
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(50, abs=0.01)


def test_missing_file_fails(tmp_path):
    assert run_check(tmp_path).returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / pulse_check.PULSE_FILE
    t = np.arange(0, 3e-9, DT)
    write_pulse(path, t, source_pulse(t), source_pulse(t))
    lines = path.read_text().splitlines()
    lines[500] = " 2.5e-10  ngspice  stopped"
    path.write_text("\n".join(lines) + "\n")
    assert run_check(tmp_path).returncode != 0


def test_truncated_file_fails(tmp_path):
    t = np.arange(0, 50e-12, DT)
    write_pulse(tmp_path / pulse_check.PULSE_FILE, t, source_pulse(t), source_pulse(t))
    assert run_check(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / pulse_check.PULSE_FILE
    t = np.arange(0, 3e-9, DT)
    write_pulse(path, t, source_pulse(t), source_pulse(t))
    text = path.read_text().replace("v(src1)", "v(far1)", 1)
    path.write_text(text)
    assert run_check(tmp_path).returncode != 0


def test_script_without_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "channel", "pulse_check.py")],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
