"""Known-answer tests of the behavioural byte and its first deskew."""

import numpy as np
import pytest

from lawdq import behav
from lawdq.behav import UI, Byte, Channel, Offsets, Paths, TrainingError, train
from lawdq.prbs import prbs

STEP = 1.15  # ps a code, typical


def rc_channel(tau=25.0, dt=0.5, flight=200.0, fext=0.05):
    """A first-order line: 0.3 V swing, 200 ps flight, far-end crosstalk about 5 % of the swing."""
    time = np.arange(0.0, 1500.0, dt)

    def step(at):
        return 0.3 * np.where(at > 0, 1 - np.exp(-np.clip(at, 0, None) / tau), 0.0)

    pulse = step(time - flight) - step(time - flight - UI)
    xtalk = -fext * tau * np.gradient(pulse, dt)
    return Channel(pulse=pulse, xtalk=xtalk, dt=dt)


def paths(step=STEP, fanout=0.0, table=None):
    if table is None:
        table = 20.0 + step * np.arange(behav.CODES)
    return Paths(table=table, rx_delay=60.0, fanout=fanout)


def trained(skews, fanout=0.0, table=None, offsets=None, channel=None):
    byte = Byte(channel or rc_channel(), paths(fanout=fanout, table=table), skews, offsets=offsets)
    return train(byte)


# blocks

def test_pad_rebuilds_the_bits_from_a_square_pulse():
    dt = 1.0
    pulse = np.zeros(300)
    pulse[:100] = 0.3
    bits = np.array([1, 0, 1, 1, 0, 0, 0, 1] * 4)
    wave = behav.pad(bits, pulse, dt)
    assert np.allclose(wave[50::100], 0.3 * bits, atol=1e-9)

    # a sampled square edge is interpolated half a sample early
    times, slopes = behav.crossings(wave, dt, behav.VREF)
    boundaries = np.nonzero(bits != np.roll(bits, 1))[0]
    assert np.allclose(np.sort(times), boundaries * UI - 0.5, atol=1e-6)
    assert np.all((slopes > 0) == (bits[np.rint(times / UI + 0.5).astype(int) % len(bits)] == 1))


def test_pad_skew_delays_the_crossings():
    channel = rc_channel()
    bits = np.array([0, 1, 1, 0] * 8)
    plain, _ = behav.crossings(behav.pad(bits, channel.pulse, channel.dt), channel.dt, behav.VREF)
    late, _ = behav.crossings(behav.pad(bits, channel.pulse, channel.dt, 7.0), channel.dt, behav.VREF)
    assert np.allclose(late - plain, 7.0, atol=0.05)


def test_rx_offset_moves_rising_and_falling_edges_apart():
    times = np.array([100.0, 200.0])
    slopes = np.array([0.005, -0.005])
    assert np.allclose(behav.rx(times, slopes, 0.010, 0.0), [102.0, 198.0])
    assert np.allclose(behav.rx(times, slopes, -0.010, 0.0), [98.0, 202.0])
    assert np.allclose(behav.rx(times, slopes, 0.010, 0.010), times)


def test_skew_draw_is_centred_with_the_largest_at_plus_15():
    skews = behav.draw_skews(seed=1)
    assert skews.shape == (behav.BITS,)
    assert abs(skews.mean()) < 1e-9
    assert skews.max() == pytest.approx(15.0)
    assert np.all(np.abs(skews) <= 15.0 + 1e-9)
    assert np.array_equal(skews, behav.draw_skews(seed=1))


def test_imbalance_sign_follows_the_data_against_clk_e():
    # with no skew and equal codes, fanout moves clk_e against every bit's transitions
    early = Byte(rc_channel(), paths(fanout=10.0), np.zeros(behav.BITS)).imbalance(np.full(8, 32), 32, 0)
    late = Byte(rc_channel(), paths(fanout=-10.0), np.zeros(behav.BITS)).imbalance(np.full(8, 32), 32, 0)
    assert np.all(early == 1.0)
    assert np.all(late == -1.0)


# training

@pytest.mark.parametrize("skew", [10.0, -10.0])
def test_skewed_bit_ends_with_the_code_that_cancels_it(skew):
    # A driver-side delay makes the bit late, so it needs less delay of its own
    skews = np.zeros(behav.BITS)
    skews[3] = skew
    result = trained(skews)
    others = np.delete(result.codes, 3).mean()
    assert result.codes[3] - others == pytest.approx(-skew / STEP, abs=1.5)


@pytest.mark.parametrize("offset", [20.0, -20.0])
def test_common_offset_moves_the_strobe_not_the_bits(offset):
    # every bit 20 ps late needs more strobe delay, every bit 20 ps early less
    result = trained(np.full(behav.BITS, offset))
    assert result.strobe_code - behav.MID == pytest.approx(offset / STEP, abs=1.5)
    assert abs(result.codes.mean() - behav.MID) <= 1.0
    assert np.ptp(result.codes) <= 1


def test_early_byte_steps_the_strobe_down_first():
    result = trained(np.zeros(behav.BITS), fanout=10.0)
    assert result.trace.mean[0] > 0
    assert result.trace.strobe[1] == behav.MID - 1
    assert result.strobe_code == pytest.approx(behav.MID - 10.0 / STEP, abs=1.5)


def test_clean_byte_trains_within_two_steps():
    skews = behav.draw_skews(seed=1)
    result = trained(skews)
    assert result.residual_skew_ps <= 2 * STEP
    assert abs(result.codes.mean() - behav.MID) <= 1.0
    assert result.steps <= behav.MAX_STEPS
    assert result.time_ns == pytest.approx(result.steps * 19.2)
    assert len(result.trace.phase) == result.steps
    assert result.trace.codes.shape == (result.steps, behav.BITS)

    # every code cancels its own bit's skew
    relative = result.codes - result.codes.mean()
    assert np.allclose(relative, -(skews - skews.mean()) / STEP, atol=1.5)


def test_slow_table_with_path_mismatch_trains():
    skews = behav.draw_skews(seed=2)
    byte = Byte(rc_channel(tau=35.0), paths(step=1.8, fanout=8.0), skews)
    result = train(byte)
    assert result.residual_skew_ps <= 2 * 1.8
    assert result.strobe_code < behav.MID


def test_edge_sampler_aperture_shows_as_residual_skew():
    # a sampler that decides 5 ps late makes its bit look early, so the bit is delayed by it
    aperture = np.zeros((behav.BITS, 2))
    aperture[5] = 5.0
    result = trained(np.zeros(behav.BITS), offsets=Offsets(aperture=aperture))
    others = np.delete(result.transition_ps, 5).mean()
    assert result.transition_ps[5] - others == pytest.approx(5.0, abs=1.5 * STEP)


def test_receiver_offset_splits_the_edges_that_pooled_counts_average():
    # 30 mV against the 6 mV/ps slope at VREF moves rising edges 5 ps later and falling 5 ps earlier
    offsets = Offsets(rx=np.array([0.0, 0.0, 0.0, 0.0, 0.030, 0.0, 0.0, 0.0]))
    plain = Byte(rc_channel(), paths(), np.zeros(behav.BITS))
    offset = Byte(rc_channel(), paths(), np.zeros(behav.BITS), offsets=offsets)
    moved = offset.edges[4] - plain.edges[4]
    rising = plain.levels[4] == 1
    assert np.allclose(moved[rising], 5.0, atol=0.3)
    assert np.allclose(moved[~rising], -5.0, atol=0.3)

    # the counts see no more than the split, so the code lands anywhere inside it
    result = train(offset)
    others = np.delete(result.codes, 4).mean()
    assert abs(result.codes[4] - others) <= 5.0 / STEP + 1


def test_flat_table_rails_the_early_bit():
    table = np.minimum(20.0 + STEP * np.arange(behav.CODES), 20.0 + STEP * 34)
    skews = np.zeros(behav.BITS)
    skews[6] = -10.0
    with pytest.raises(TrainingError, match="bit 6 code reached the rail"):
        trained(skews, table=table)


def test_silent_bit_raises():
    patterns = [prbs(7, behav.PRBS_BITS, 1 + 13 * bit) for bit in range(behav.BITS)]
    patterns[2] = np.zeros(behav.PRBS_BITS, dtype=np.int8)
    byte = Byte(rc_channel(), paths(), np.zeros(behav.BITS), patterns=patterns)
    with pytest.raises(TrainingError, match="bit 2 shows no transitions"):
        train(byte)


def test_time_out_raises():
    byte = Byte(rc_channel(), paths(), behav.draw_skews(seed=1))
    with pytest.raises(TrainingError, match="timed out"):
        train(byte, max_steps=3)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        Byte(rc_channel(), paths(table=np.arange(60.0)), np.zeros(behav.BITS))
    with pytest.raises(ValueError):
        Byte(rc_channel(), paths(), np.zeros(7))
    with pytest.raises(ValueError):
        Byte(rc_channel(dt=0.3), paths(), np.zeros(behav.BITS))
