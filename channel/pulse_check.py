"""Compares the channel bench's 1-UI pulse response with the inverse FFT of the target S21."""

import os
import sys

import numpy as np

import target

PULSE_FILE = "channel_pulse.txt"
MIN_POINTS = 1000


def read_pulse(path):
    """(t, v_source, v_pad) from the bench's wrdata file, on a uniform time grid."""
    with open(path) as f:
        header = f.readline().split()
        if header[:3] != ["time", "v(src1)", "v(far1)"]:
            raise ValueError(f"{path}: unexpected header {header}")
        data = np.loadtxt(f, ndmin=2)
    if data.shape[1] != 3 or len(data) < MIN_POINTS:
        raise ValueError(f"{path}: expected {MIN_POINTS} or more rows of 3 columns, "
                         f"got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    t = data[:, 0]
    step = np.diff(t)
    if step.min() <= 0 or step.max() - step.min() > 1e-3 * step.mean():
        raise ValueError(f"{path}: time is not on a uniform grid")
    return t, data[:, 1], data[:, 2]


def pulse_error_pct(v_model, v_target):
    """Largest absolute difference over the target pulse's peak, in percent."""
    v_model = np.asarray(v_model, dtype=float)
    v_target = np.asarray(v_target, dtype=float)
    peak = np.max(np.abs(v_target))
    if peak <= 0:
        raise ValueError("target pulse is flat")
    return 100 * np.max(np.abs(v_model - v_target)) / peak


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        t, v_source, v_pad = read_pulse(os.path.join(run, PULSE_FILE))
    except (OSError, ValueError, IndexError) as err:
        sys.exit(f"pulse_check: {err}")
    if np.ptp(v_source) <= 0 or np.ptp(v_pad) <= 0:
        sys.exit("pulse_check: source or pad waveform is flat")

    v_target = target.pulse_response(t - t[0], v_source)
    print(f"pulse_error_pct = {pulse_error_pct(v_pad, v_target):.3f}")


if __name__ == "__main__":
    main()
