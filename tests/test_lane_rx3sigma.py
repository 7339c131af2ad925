import numpy as np
import pytest

from lawdq import blocks, decks, lane, mismatch
from lawdq.lane_rx3sigma import (burst_crossings, duty_distortion_ps, lane_duty_distortion, offset_spread_mv,
                                 receiver_shifts, shifted_parameters)


def receiver(slopes, baseline=2.0):
    devices = [f"dvt_d{index}" for index in range(len(slopes))]
    return mismatch.Sensitivity("lawdq_rx_dq", devices, np.array(slopes, dtype=float), baseline, 1.0)


# the 3-sigma draw

def test_three_sigma_shifts_known_answer():
    # |s| = 5, so one sigma of the offset is 75 mV and the shifts are 45 mV along (0.6, -0.8)
    found = receiver([3.0, -4.0])
    shifts = receiver_shifts(found)
    assert shifts == pytest.approx([27.0, -36.0])
    assert offset_spread_mv(found) == pytest.approx(75.0)
    assert mismatch.offset_mv(found, shifts) == pytest.approx(2.0 + 225.0)


def test_three_sigma_moves_the_offset_up_by_three_of_its_sigmas():
    found = receiver([0.41, -0.17, 0.02, -0.33, 0.08], baseline=-1.5)
    shifts = receiver_shifts(found)
    assert mismatch.offset_mv(found, shifts) - found.baseline_mv == pytest.approx(3 * offset_spread_mv(found))
    assert offset_spread_mv(found) == pytest.approx(15.0 * np.sqrt(0.41**2 + 0.17**2 + 0.02**2 + 0.33**2 + 0.08**2))
    # the same offset from a draw of equal size along any other direction is smaller
    other = np.roll(shifts, 1)
    assert np.linalg.norm(other) == pytest.approx(np.linalg.norm(shifts))
    assert mismatch.offset_mv(found, other) < mismatch.offset_mv(found, shifts)


@pytest.mark.parametrize("slopes", [[0.0, 0.0], [0.3, np.nan], []])
def test_three_sigma_bad_sensitivity_fails(slopes):
    with pytest.raises(ValueError):
        receiver_shifts(receiver(slopes))


def test_three_sigma_sensitivity_for_other_devices_fails():
    found = receiver([0.3, 0.2])
    found.devices = ["dvt_d0"]
    with pytest.raises(ValueError, match="devices"):
        receiver_shifts(found)


# the parameter file's copy

def parameter_values(draws=3):
    found = {"corner": "ss_hot", "vdd_v": 0.665, "pulse_step_ps": 0.5, "vref_v": 0.15, "jitter_ps": 1.0,
             "draws": draws}
    for index, name in enumerate(("pulse_victim_v", "pulse_xtalk_v", "pulse_strobe_v")):
        found[name] = np.linspace(0, 0.1 * (index + 1), 40)
    for name, width in blocks.NAMES.items():
        if name not in found:
            found[name] = np.arange(width) * 0.5 - 3.0 if width > 1 else 12.5
    for name, width in blocks.DRAWN.items():
        found[name] = np.arange(draws * width, dtype=float).reshape(draws, width) * 1.25 - 7.0
    return found


def test_copy_replaces_one_offset(tmp_path):
    source, target = tmp_path / "parameters.txt", tmp_path / "copy.txt"
    sent = parameter_values()
    source.write_text(blocks.format_parameters(sent, notes=["from the block runs"]))
    drawn = shifted_parameters(source, target, 1, 5, 88.5)
    assert drawn == pytest.approx(sent["draw_rx_offset_mv"][1][5])
    read = blocks.read_parameters(target)
    expected = sent["draw_rx_offset_mv"].copy()
    expected[1][5] = 88.5
    assert read["draw_rx_offset_mv"] == pytest.approx(expected)
    for name in ("draw_skew_ps", "draw_sa_offset_mv", "rx_trim_mv", "pulse_victim_v"):
        assert read[name] == pytest.approx(blocks.read_parameters(source)[name])
    text = target.read_text()
    assert "# from the block runs" in text and "draw 1, bit 5" in text


@pytest.mark.parametrize("draw, bit", [(3, 0), (0, 8), (-1, 2)])
def test_copy_outside_the_draws_fails(tmp_path, draw, bit):
    source = tmp_path / "parameters.txt"
    source.write_text(blocks.format_parameters(parameter_values()))
    with pytest.raises(ValueError, match="no receiver offset"):
        shifted_parameters(source, tmp_path / "copy.txt", draw, bit, 10.0)


def test_copy_of_a_garbled_file_fails(tmp_path):
    source = tmp_path / "parameters.txt"
    source.write_text(blocks.format_parameters(parameter_values()).replace("vref_v 0.15", "vref_v 0.1S"))
    with pytest.raises(ValueError):
        shifted_parameters(source, tmp_path / "copy.txt", 0, 0, 10.0)
    assert not (tmp_path / "copy.txt").exists()


# duty distortion at dq_d

def test_duty_distortion_known_answer():
    assert duty_distortion_ps([13.0, 7.0, 12.0, 8.0], np.array([True, False, True, False])) == pytest.approx(5.0)
    assert duty_distortion_ps([7.0, 13.0], np.array([True, False])) == pytest.approx(-6.0)


@pytest.mark.parametrize("offsets, rising", [
    ([1.0, 2.0, 3.0], np.array([True, False])),
    ([1.0, 2.0], np.array([True, True])),
    ([1.0, 2.0], np.array([1, 0])),
])
def test_duty_distortion_bad_input_fails(offsets, rising):
    with pytest.raises(ValueError):
        duty_distortion_ps(offsets, rising)


def lane_wave(sent, lengths, late_ps, vdd=0.7):
    """clk_e and clk_eb as the lane times them; dq_d crosses 10 ps after its edge, rising late_ps
    later and falling late_ps earlier."""
    step = 1e-12
    stop = decks.bursts(lengths)[-1]["end"] + decks.TAIL
    time = np.arange(0, stop, step)
    clock = np.zeros_like(time)
    level = np.zeros_like(time)
    used = 0
    for burst in decks.bursts(lengths):
        edges = burst["preamble"] + 50e-12 + decks.UI * np.arange(8 + burst["bits"])
        for index, at in enumerate(edges):
            clock = np.where(time >= at, vdd * (index % 2 == 0), clock)
        previous = 0
        for index, bit in enumerate(sent[used:used + burst["bits"]]):
            if bit != previous:
                shift = late_ps if bit else -late_ps
                level = np.where(time >= edges[4 + index] + (10 + shift) * 1e-12, bit * vdd, level)
            previous = bit
        level = np.where(time >= edges[4 + burst["bits"]] + 10e-12, 0.0, level)
        used += burst["bits"]
    dq_d = np.convolve(level, np.ones(9) / 9, mode="same")
    return {"time": time, "v(clk_e)": clock, "v(clk_eb)": vdd - clock, "v(dq_d)": dq_d, "v(dq_db)": vdd - dq_d}


def test_lane_duty_distortion_over_both_bursts():
    lengths = (16, 8)
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0] + [1, 0, 0, 1, 0, 1, 1, 0], dtype=np.int8)
    assert lane_duty_distortion(lane_wave(sent, lengths, 3.0), sent, 0.7, lengths) == pytest.approx(6.0, abs=0.3)
    assert lane_duty_distortion(lane_wave(sent, lengths, -2.0), sent, 0.7, lengths) == pytest.approx(-4.0, abs=0.3)


def test_lane_duty_distortion_missing_crossing_fails():
    lengths = (16, 8)
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0] + [1, 0, 0, 1, 0, 1, 1, 0], dtype=np.int8)
    wave = lane_wave(sent, lengths, 3.0)
    changed = sent.copy()
    changed[20] = 1 - changed[20]
    with pytest.raises(ValueError, match="crossings"):
        lane_duty_distortion(wave, changed, 0.7, lengths)


def test_burst_crossings_count_what_the_receiver_passed():
    # 10 transitions in the first burst and 5 in the second; a receiver stuck low in the second
    # burst passes only the first ten
    lengths = (16, 8)
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0] + [1, 0, 0, 1, 0, 1, 1, 0], dtype=np.int8)
    assert burst_crossings(lane_wave(sent, lengths, 3.0), sent, 0.7, lengths) == (15, 15)
    stuck = sent.copy()
    stuck[16:] = 0
    assert burst_crossings(lane_wave(stuck, lengths, 3.0), sent, 0.7, lengths) == (10, 15)
