from pathlib import Path

import numpy as np
import pytest

from lawdq import measure
from lawdq.prbs import prbs7

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def ramps(grid, corners, levels):
    return np.interp(grid, np.asarray(corners) * PS, levels)


# half-rate clock with edges at 100 (rise), 200 (fall), 300 (rise) and 400 ps (fall)
CLOCK_TIME = np.arange(0, 501) * PS
CLOCK = ramps(CLOCK_TIME, [0, 90, 110, 190, 210, 290, 310, 390, 410, 500],
              [0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0])

# data crossing 0.15 V at 110, 195, 320 and 403 ps, sampled off the clock grid
DATA_TIME = np.arange(0, 500, 0.7) * PS
DATA = ramps(DATA_TIME, [0, 100, 120, 185, 205, 310, 330, 393, 413, 500],
             [0, 0, 0.3, 0.3, 0, 0, 0.3, 0.3, 0, 0])


# crossings

def test_crossings_interpolated_and_signed():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.0, 2.0, 1.0, 0.0]
    times, directions = measure.crossings(time, value, 1.5)
    assert times == pytest.approx([1.5, 2.5])
    assert list(directions) == [1, -1]

    rising, _ = measure.crossings(time, value, 1.5, direction=1)
    falling, _ = measure.crossings(time, value, 1.5, direction=-1)
    assert rising == pytest.approx([1.5])
    assert falling == pytest.approx([2.5])


def test_crossings_fraction_not_mirrored():
    times, _ = measure.crossings([0.0, 1.0], [0.0, 4.0], 1.0)
    assert times == pytest.approx([0.25])


def test_crossings_against_waveform():
    time = np.linspace(0, 10, 11)
    times, directions = measure.crossings(time, np.full(11, 0.5), time / 10)
    assert times == pytest.approx([5.0])
    assert list(directions) == [-1]


def test_crossings_touch_and_rest():
    touch, _ = measure.crossings([0, 1, 2], [0.0, 1.0, 0.0], 1.0)
    assert touch.size == 0
    times, directions = measure.crossings([0, 1, 2, 3, 4], [0.0, 1.0, 1.0, 1.0, 2.0], 1.0)
    assert times == pytest.approx([2.0])
    assert list(directions) == [1]


@pytest.mark.parametrize("time, value, level, direction", [
    (None, [0, 1], 0.5, 0),
    ([0, 1], None, 0.5, 0),
    ([], [], 0.5, 0),
    ([0, 1, 2], [0, 1], 0.5, 0),
    ([0, 2, 1], [0, 1, 0], 0.5, 0),
    ([0, 1, 1], [0, 1, 0], 0.5, 0),
    ([0, 1, 2], [0, np.nan, 0], 0.5, 0),
    ([0, 1, 2], [0, 1, 0], np.inf, 0),
    ([0, 1, 2], [0, 1, 0], [0.5, 0.5], 0),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, 0),
    ([0, 1, 2], ["0", "x", "0"], 0.5, 0),
    ([0, 1, 2], [0, 1, 0], 0.5, 2),
    ([0, 1, 2], [0, 1, 0], 0.5, "rise"),
])
def test_crossings_bad_input(time, value, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(time, value, level, direction)


# eye width

def test_eye_both_clock_edges():
    eye, offsets = measure.eye_width(DATA_TIME, DATA, 0.15, CLOCK_TIME, CLOCK, 0.35, 100 * PS)
    assert offsets == pytest.approx([10, -5, 20, 3], abs=1e-6)
    assert eye == pytest.approx(75, abs=1e-6)


def test_eye_reference_waveform():
    vmid = np.full(DATA.size, 0.15)
    eye, _ = measure.eye_width(DATA_TIME, DATA, vmid, CLOCK_TIME, CLOCK, 0.35, 100 * PS)
    assert eye == pytest.approx(75, abs=1e-6)


def test_eye_window():
    eye, offsets = measure.eye_width(DATA_TIME, DATA, 0.15, CLOCK_TIME, CLOCK, 0.35, 100 * PS,
                                     start=0, stop=300 * PS)
    assert offsets == pytest.approx([10, -5], abs=1e-6)
    assert eye == pytest.approx(85, abs=1e-6)


def test_eye_nearly_closed():
    # crossings 45 ps before the 100 ps edge and 45 ps after the 300 ps edge
    data = ramps(DATA_TIME, [0, 45, 65, 335, 355, 500], [0, 0, 0.3, 0.3, 0, 0])
    eye, offsets = measure.eye_width(DATA_TIME, data, 0.15, CLOCK_TIME, CLOCK, 0.35, 100 * PS)
    assert offsets == pytest.approx([-45, 45], abs=1e-6)
    assert eye == pytest.approx(10, abs=1e-6)


def test_eye_too_few_crossings():
    with pytest.raises(ValueError, match="crossing"):
        measure.eye_width(DATA_TIME, DATA, 0.15, CLOCK_TIME, CLOCK, 0.35, 100 * PS,
                          start=150 * PS, stop=300 * PS)


def test_eye_no_clock_edge():
    with pytest.raises(ValueError, match="clock"):
        measure.eye_width(DATA_TIME, DATA, 0.15, CLOCK_TIME, np.zeros(CLOCK.size), 0.35,
                          100 * PS)


def test_eye_crossing_outside_clocked_record():
    with pytest.raises(ValueError, match="clock edge"):
        measure.eye_width(DATA_TIME, DATA, 0.15, CLOCK_TIME[:251], CLOCK[:251], 0.35,
                          100 * PS)


@pytest.mark.parametrize("ui, start, stop", [
    (100, None, None), (0, None, None), (-100 * PS, None, None), (np.nan, None, None),
    (100 * PS, 300 * PS, 200 * PS), (100 * PS, 300 * PS, 300 * PS),
])
def test_eye_bad_arguments(ui, start, stop):
    with pytest.raises(ValueError):
        measure.eye_width(DATA_TIME, DATA, 0.15, CLOCK_TIME, CLOCK, 0.35, ui, start, stop)


def test_eye_garbled_clock():
    clock = CLOCK.copy()
    clock[200] = np.nan
    with pytest.raises(ValueError):
        measure.eye_width(DATA_TIME, DATA, 0.15, CLOCK_TIME, clock, 0.35, 100 * PS)


# energy

def test_energy_ramp_current():
    # 0 to 2 mA over 2 ns at 0.7 V: 0.7 pJ from 0.5 to 1.5 ns, windows off the samples
    time = np.arange(0, 2.0001, 0.3) * 1e-9
    current = time * 1e6
    energy = measure.energy_pj_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 7)
    assert energy == pytest.approx(0.1, rel=1e-9)


def test_energy_supply_waveform():
    time = np.linspace(0, 1e-9, 101)
    volts = 0.7 - 0.35 * time / 1e-9
    energy = measure.energy_pj_per_bit(time, np.full(101, 1e-3), volts, 0, 1e-9, 2)
    assert energy == pytest.approx(0.2625, rel=1e-9)


def test_energy_ngspice_sign():
    data = measure.read_wrdata(CASES / "rc_pulse_single.txt", ["v(a)", "i(v1)"])

    # first charge of 10 fF to 0.7 V through 1k by a 20 ps ramp (tau 10 ps, x = 2):
    # C V^2 (1/2 + (x - 1 + exp(-x)) / x^2)
    expected = 10e-15 * 0.49 * (0.5 + (1 + np.exp(-2)) / 4) * 1e12
    energy = measure.energy_pj_per_bit(data["time"], -data["i(v1)"], data["v(a)"],
                                       0, 110e-12, 1)
    assert energy == pytest.approx(expected, rel=0.03)
    with pytest.raises(ValueError, match="negative"):
        measure.energy_pj_per_bit(data["time"], data["i(v1)"], data["v(a)"], 0, 110e-12, 1)


@pytest.mark.parametrize("volts, start, stop, bits", [
    (0.7, 0, 1e-9, 0), (0.7, 0, 1e-9, -4), (0.7, 0, 1e-9, 2.5), (0.7, 0, 1e-9, None),
    (0.7, 0.6e-9, 0.4e-9, 1), (0.7, 0.5e-9, 0.5e-9, 1),
    (0.7, -1e-12, 1e-9, 1), (0.7, 0, 1.1e-9, 1),
    (np.nan, 0, 1e-9, 1), (np.full(5, 0.7), 0, 1e-9, 1),
])
def test_energy_bad_input(volts, start, stop, bits):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, np.full(11, 1e-3), volts, start, stop, bits)


def test_energy_garbled_current():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, 1e-3)
    current[4] = np.inf
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, current, 0.7, 0, 1e-9, 1)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, current[:10], 0.7, 0, 1e-9, 1)


# early and late counts

def test_early_late_split():
    # transitions at k = 1 (rise, early), 2 (fall, late), 3 (rise, early), 4 (fall, late),
    # 5 (rise, late); e[0] and e[6] see no transition
    data = [0, 1, 0, 1, 0, 1, 1]
    edges = [1, 1, 1, 1, 1, 0, 0]
    counts = measure.early_late(data, edges)
    assert counts == {
        "early_rise": 2, "late_rise": 1, "rises": 3,
        "early_fall": 0, "late_fall": 2, "falls": 2,
        "early": 2, "late": 3, "transitions": 5,
    }


def test_early_late_from_sampling_phase():
    data = prbs7(127)

    # the edge sampler sees the previous bit when the data came late
    late = measure.early_late(data, np.concatenate(([0], data[:-1])))
    assert late["late"] == late["transitions"] == 63
    assert late["early"] == 0

    early = measure.early_late(data, data)
    assert early["early"] == early["transitions"] == 63
    assert early["late"] == 0
    assert early["rises"] == 32 and early["falls"] == 31


@pytest.mark.parametrize("data, edges", [
    ([0, 1, 0], [0, 1]), ([0, 1, 2], [0, 1, 1]), ([0, 1, 0], [0, -1, 1]),
    ([1], [1]), (None, [0, 1]), ([0, 1, np.nan], [0, 1, 1]), ([0, 0.5, 1], [0, 1, 1]),
])
def test_early_late_bad_input(data, edges):
    with pytest.raises(ValueError):
        measure.early_late(data, edges)


def test_imbalance_sign():
    assert measure.imbalance(10, 4, 20) == pytest.approx(0.3)
    assert measure.imbalance(4, 10, 20) == pytest.approx(-0.3)


@pytest.mark.parametrize("early, late, transitions", [
    (0, 0, 0), (3, 2, 4), (-1, 2, 4), (1, 2, -3), (1.5, 2, 4), (1, None, 4), (1, 2, np.nan),
])
def test_imbalance_bad_input(early, late, transitions):
    with pytest.raises(ValueError):
        measure.imbalance(early, late, transitions)


# wrdata files

def test_read_wrdata_single_scale():
    data = measure.read_wrdata(CASES / "rc_pulse_single.txt", ["v(a)", "b", "i(v1)"])
    assert set(data) == {"time", "v(a)", "b", "i(v1)"}
    assert data["time"].size == 76
    assert data["time"][-1] == pytest.approx(300e-12)

    # input edges at 20, 120 and 220 ps; the RC output solves u + exp(-u) = 2, u = 1.8414
    times, directions = measure.crossings(data["time"], data["v(a)"], 0.35)
    assert times == pytest.approx([20e-12, 120e-12, 220e-12], abs=0.01e-12)
    assert list(directions) == [1, -1, 1]
    times, _ = measure.crossings(data["time"], data["b"], 0.35, direction=1)
    assert times[0] == pytest.approx(28.414e-12, abs=0.1e-12)


def test_read_wrdata_pairs_match_single_scale():
    single = measure.read_wrdata(CASES / "rc_pulse_single.txt", ["v(a)", "v(b)"])
    pairs = measure.read_wrdata(CASES / "rc_pulse_pairs.txt", ["a", "b"])
    assert np.array_equal(single["time"], pairs["time"])
    assert np.array_equal(single["v(a)"], pairs["a"])
    assert np.array_equal(single["v(b)"], pairs["b"])


@pytest.mark.parametrize("name, names, message", [
    ("rc_pulse_single.txt", ["v(c)"], "no column"),
    ("rc_pulse_single.txt", [], "no vector"),
    ("rc_pulse_missing.txt", ["v(a)"], "cannot read"),
    ("rc_pulse_garbled.txt", ["v(a)"], "line 7"),
    ("rc_pulse_short_row.txt", ["v(a)"], "line 9"),
    ("rc_pulse_no_names.txt", ["v(a)"], "wr_vecnames"),
    ("rc_pulse_nan.txt", ["v(a)"], "non-finite"),
])
def test_read_wrdata_bad_input(name, names, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, names)


def test_read_wrdata_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(empty, ["v(a)"])
    header_only = tmp_path / "header.txt"
    header_only.write_text(" time            v(a)\n")
    with pytest.raises(ValueError, match="no data"):
        measure.read_wrdata(header_only, ["v(a)"])


# edges_in

def test_edges_in_counts_each_window():
    first, second = measure.edges_in(CLOCK_TIME, CLOCK, 0.35, [(0, 250 * PS, 2), (250 * PS, 500 * PS, 2)])
    assert first == pytest.approx([100 * PS, 200 * PS])
    assert second == pytest.approx([300 * PS, 400 * PS])


def test_edges_in_missing_edge_fails():
    with pytest.raises(ValueError, match="1 edges"):
        measure.edges_in(CLOCK_TIME, CLOCK, 0.35, [(0, 150 * PS, 2)])


def test_edges_in_extra_edge_fails():
    with pytest.raises(ValueError, match="3 edges"):
        measure.edges_in(CLOCK_TIME, CLOCK, 0.35, [(0, 350 * PS, 2)])


@pytest.mark.parametrize("window", [(300 * PS, 100 * PS, 1), (0, 500 * PS, -1), (None, 500 * PS, 4)])
def test_edges_in_bad_window(window):
    with pytest.raises(ValueError):
        measure.edges_in(CLOCK_TIME, CLOCK, 0.35, [window])


# demux words at the write side

def _steps(time, changes):
    """A 0/1 waveform (0 or 0.7 V) that switches at each time in changes, with 2 ps edges."""
    wave = np.zeros_like(time)
    level = 0.0
    for at in changes:
        level = 0.7 - level
        wave = np.where(time >= at, level, wave)
    return np.convolve(wave, np.ones(5) / 5, mode="same")


def test_held_words_bit_order_and_hold():
    time = np.arange(0, 2000e-12, 0.5e-12)
    q0 = _steps(time, [100e-12])            # 1 from 100 ps
    q1 = np.zeros_like(time)
    q2 = _steps(time, [100e-12, 990e-12])   # 1 until 990 ps
    q3 = _steps(time, [1500e-12])
    words, held = measure.held_words(time, [q0, q1, q2, q3], 0.35, [500e-12, 1000e-12, 1800e-12], 20e-12, 20e-12)
    assert words.tolist() == [0b0101, 0b0001, 0b1001]
    assert held.tolist() == [True, False, True]


def test_held_words_setup_and_hold_sides():
    time = np.arange(0, 1000e-12, 0.5e-12)
    late = _steps(time, [510e-12])
    early = _steps(time, [490e-12])
    assert not measure.held_words(time, [late], 0.35, [500e-12], 0.0, 15e-12)[1][0]
    assert measure.held_words(time, [late], 0.35, [500e-12], 15e-12, 0.0)[1][0]
    assert not measure.held_words(time, [early], 0.35, [500e-12], 15e-12, 0.0)[1][0]
    assert measure.held_words(time, [early], 0.35, [500e-12], 0.0, 15e-12)[1][0]


@pytest.mark.parametrize("instants, setup, hold", [
    ([500e-12, 400e-12], 0, 0), ([5e-12], 10e-12, 0), ([995e-12], 0, 10e-12), ([500e-12], -1e-12, 0),
    ([float("nan")], 0, 0)])
def test_held_words_bad_input(instants, setup, hold):
    time = np.arange(0, 1000e-12, 0.5e-12)
    with pytest.raises(ValueError):
        measure.held_words(time, [np.zeros_like(time)], 0.35, instants, setup, hold)


def test_held_words_garbled_output():
    time = np.arange(0, 1000e-12, 0.5e-12)
    with pytest.raises(ValueError):
        measure.held_words(time, [np.zeros(10)], 0.35, [500e-12], 0, 0)
    with pytest.raises(ValueError):
        measure.held_words(time, [], 0.35, [500e-12], 0, 0)


def test_word_edges_fixed_alignment():
    assert measure.word_edges(6, 3, 2) == [1, 2, 3]
    assert measure.word_edges(6, 3, 1) == [0, 1, 2]


def test_word_edges_final_word_on_gate_close():
    assert measure.word_edges(3, 3, 2) == [1, 2, None]


def test_word_edges_lost_word_fails():
    with pytest.raises(ValueError, match="read only 1 of 3"):
        measure.word_edges(2, 3, 2)
    with pytest.raises(ValueError):
        measure.word_edges(4, 0, 2)
    with pytest.raises(ValueError):
        measure.word_edges(4.5, 2, 2)


def test_interleave_order():
    bits = measure.interleave([0b0001, 0b1000], [0b0010, 0b0000])
    expected = np.zeros(16, dtype=np.int8)
    expected[0] = 1      # even word 0, bit 0
    expected[3] = 1      # odd word 0, bit 1
    expected[14] = 1     # even word 1, bit 3
    assert bits.tolist() == expected.tolist()


def test_interleave_bad_words():
    with pytest.raises(ValueError):
        measure.interleave([1, 2], [1])
    with pytest.raises(ValueError):
        measure.interleave([16], [0])
    with pytest.raises(ValueError):
        measure.interleave([], [])


# eye against the sampling edges

def test_sampling_eye_takes_rising_edges_of_both_clocks():
    time = np.arange(0, 2e-9, 1e-12)
    clk_e = np.where((time % (200 * PS)) < 100 * PS, 0.7, 0.0)
    # clk_eb rises 5 ps after clk_e falls; clk_e's own falling edge samples nothing
    clk_eb = np.where(((time - 5 * PS) % (200 * PS)) < 100 * PS, 0.0, 0.7)
    data = np.where(((time - 312 * PS) % (200 * PS)) < 100 * PS, 0.7, 0.0)
    data[time < 300 * PS] = 0.0
    eye, offsets = measure.sampling_eye(time, data, 0.35, [clk_e, clk_eb], 0.35, 100 * PS, 0.25e-9, 1.9e-9)
    # square waves on a 1 ps grid: each crossing is known to within a picosecond
    assert offsets.size > 6
    assert np.allclose(offsets[0::2], 7.0, atol=1.05)
    assert np.allclose(offsets[1::2], 12.0, atol=1.05)
    assert eye == pytest.approx(95.0, abs=2.1)
    with pytest.raises(ValueError):
        measure.sampling_eye(time, data, 0.35, [], 0.35, 100 * PS, 0.25e-9, 1.9e-9)
    with pytest.raises(ValueError):
        measure.sampling_eye(time, data, 0.35, [np.zeros(time.size)], 0.35, 100 * PS, 0.25e-9, 1.9e-9)


# first-order response and its fit

def test_first_order_step_known_answer():
    time = np.arange(0, 200e-12, 0.5e-12)
    step = np.where(time >= 10e-12, 1.0, 0.0)
    response = measure.first_order(time, step, 20e-12)
    at = np.searchsorted(time, 30.25e-12)
    assert response[at] == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert np.array_equal(measure.first_order(time, step, 0.0), step)
    with pytest.raises(ValueError):
        measure.first_order(time, step, -1e-12)


def test_fit_first_order_finds_the_time_constant():
    time = np.arange(0, 3e-9, 0.5e-12)
    bits = [0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0]
    value = np.zeros(time.size)
    for index, bit in enumerate(bits):
        value[time >= 200e-12 + index * 100e-12] = 0.3 * bit
    inputs, senses = measure.crossings(time, measure.first_order(time, value, 25e-12), 0.15)
    outputs = inputs + np.where(senses > 0, 200e-12, 207e-12)
    tau, rise, fall, residual = measure.fit_first_order(time, value, 0.15, outputs, senses,
                                                        np.arange(0, 60.5, 0.5) * 1e-12, skipped=2)
    assert tau == pytest.approx(25e-12, abs=0.6e-12)
    assert rise == pytest.approx(200e-12, abs=0.3e-12)
    assert fall == pytest.approx(207e-12, abs=0.3e-12)
    assert residual < 0.3e-12
    # a range that stops short of the answer does not close
    with pytest.raises(ValueError, match="end of the range"):
        measure.fit_first_order(time, value, 0.15, outputs, senses, np.arange(0, 10.5, 0.5) * 1e-12)
    with pytest.raises(ValueError):
        measure.fit_first_order(time, value, 0.15, outputs, -senses, np.arange(0, 60.5, 0.5) * 1e-12)
