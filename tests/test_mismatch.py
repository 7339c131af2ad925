import numpy as np
import pytest

from lawdq import mismatch

NETLIST = """* two cells
.subckt lawdq_sa inp inn clk cal t0 t1 t2 t3 t4 outp outn vdd vss
+ dvt_inp=0 dvt_inn=0
+ dvt_lnp=0
Nin_p dp inp tail vss nmos_slvt l=20n nfin=10 delvtrand={dvt_inp}
.ends lawdq_sa
.subckt lawdq_clkbuf in out vdd vss
Ninput_n mid in vss vss nmos_rvt l=20n nfin=6
.ends lawdq_clkbuf
"""


def test_subckt_ports_and_devices():
    ports, devices = mismatch.subckt(NETLIST, "lawdq_sa")
    assert ports[:3] == ["inp", "inn", "clk"] and ports[-1] == "vss" and len(ports) == 13
    assert devices == ["dvt_inp", "dvt_inn", "dvt_lnp"]
    assert mismatch.matched_devices(NETLIST) == {"lawdq_sa": ["dvt_inp", "dvt_inn", "dvt_lnp"]}
    with pytest.raises(Exception):
        mismatch.subckt(NETLIST, "lawdq_qdly")


def test_trim_ports_sign_magnitude():
    ports = ["pad", "t0", "t1", "t2", "t3", "t4", "t5", "out"]
    assert mismatch.trim_ports(ports, 5) == {"t0": "one", "t1": "zero", "t2": "one", "t3": "zero", "t4": "zero",
                                             "t5": "zero"}
    assert mismatch.trim_ports(ports, -5)["t5"] == "one"
    assert mismatch.trim_ports(ports, -5)["t2"] == "one"
    with pytest.raises(ValueError):
        mismatch.trim_ports(ports, 32)


def test_instance_maps_every_port():
    line = mismatch.instance("copy1", "lawdq_clkbuf", ["in", "out", "vdd", "vss"],
                             {"in": "a", "out": "b", "vdd": "vdd", "vss": "vss"}, {"dvt_x": 0.01})
    assert line == "Xcopy1 a b vdd vss lawdq_clkbuf dvt_x=0.01"
    with pytest.raises(Exception, match="out"):
        mismatch.instance("copy1", "lawdq_clkbuf", ["in", "out"], {"in": "a"})


def test_known_sensitivity_recovered():
    runs = mismatch.copies(["dvt_a", "dvt_b", "dvt_c"])
    step = mismatch.STEP_MV
    thresholds = [-3.0, -3.0 + 1.0 * step, -3.0 - 0.28 * step, -3.0, 12.0]
    found = mismatch.sensitivity("lawdq_sa", runs, thresholds)
    assert found.devices == ["dvt_a", "dvt_b", "dvt_c"]
    assert found.mv_per_mv == pytest.approx([1.0, -0.28, 0.0])
    assert found.baseline_mv == -3.0
    assert found.trim_direction == 1.0
    falling = mismatch.sensitivity("lawdq_sa", runs, thresholds[:-1] + [-20.0])
    assert falling.trim_direction == -1.0
    with pytest.raises(ValueError):
        mismatch.sensitivity("lawdq_sa", runs, thresholds[:-1])
    with pytest.raises(ValueError):
        mismatch.sensitivity("lawdq_sa", runs, thresholds[:-1] + [-3.0])


def test_threshold_from_a_triangle_with_hysteresis_and_delay():
    time = np.arange(0, 1.2e-9, 0.5e-12)
    differential = np.interp(time, [0, 0.6e-9, 1.2e-9], [-0.06, 0.06, -0.06])
    threshold, hysteresis, delay = 0.007, 0.005, 30e-12
    state, output = 0.0, []
    for value in np.interp(time - delay, time, differential):
        if value > threshold + hysteresis:
            state = 0.7
        elif value < threshold - hysteresis:
            state = 0.0
        output.append(state)
    assert mismatch.threshold_mv(time, differential, np.array(output), 0.35) == pytest.approx(7.0, abs=0.1)
    with pytest.raises(ValueError):
        mismatch.threshold_mv(time, differential, np.zeros(time.size), 0.35)


def byte_sensitivities():
    def one(cell, devices, slopes, base, direction=1.0):
        return mismatch.Sensitivity(cell, devices, np.array(slopes), base, direction)
    return {"lawdq_rx_dq": one("lawdq_rx_dq", ["dvt_p1", "dvt_p2"], [1.0, -1.0], -0.5),
            "lawdq_rx_dqs": one("lawdq_rx_dqs", ["dvt_p1", "dvt_p2"], [1.0, -1.0], 0.5),
            "lawdq_sa": one("lawdq_sa", ["dvt_inp", "dvt_inn", "dvt_lnp"], [-1.0, 1.0, -0.3], -3.0, -1.0)}


def test_draws_repeat_with_a_seed():
    first = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=1, draws=4)
    again = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=1, draws=4)
    other = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=2, draws=4)
    for name, rows in first.rows.items():
        assert np.array_equal(rows, again.rows[name])
    assert not np.array_equal(first.rows["draw_sa_offset_mv"], other.rows["draw_sa_offset_mv"])
    assert first.rows["draw_sa_offset_mv"].shape == (4, 32)
    assert first.rows["draw_skew_ps"].shape == (4, 8)
    assert first.rows["draw_pd_offset_ps"].shape == (4, 1)
    assert len({tuple(row) for row in first.rows["draw_rx_offset_mv"]}) == 4


def test_draws_have_the_stated_spread():
    shifts = np.array([mismatch.threshold_shifts(["a", "b"], 1, draw, "bit0.rx_dq") for draw in range(2000)])
    assert shifts.std() == pytest.approx(mismatch.SIGMA_MV, rel=0.05)
    assert abs(shifts.mean()) < 1.0
    found = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=1, draws=200)
    # two devices of sensitivity +-1 about a -0.5 mV base give sigma 15 * sqrt(2)
    offsets = found.rows["draw_rx_offset_mv"]
    assert offsets.mean() == pytest.approx(-0.5, abs=1.5)
    assert offsets.std() == pytest.approx(mismatch.SIGMA_MV * np.sqrt(2), rel=0.07)


def test_skews_inside_the_range_and_centred():
    for draw in range(50):
        skews = mismatch.skews(1, draw)
        assert skews.mean() == pytest.approx(0.0, abs=1e-9)
        assert np.max(np.abs(skews)) <= mismatch.SKEW_PS + 1e-9
    # uniform, less the mean of eight
    spread = np.array([mismatch.skews(1, draw) for draw in range(200)])
    assert spread.std() == pytest.approx(mismatch.SKEW_PS / np.sqrt(3) * np.sqrt(7 / 8), rel=0.1)


def test_lane_draw_carries_the_model_draw():
    found = byte_sensitivities()
    byte = mismatch.draw_byte(found, 0.03, seed=5, draws=3)
    devices = {cell: sensitivity.devices for cell, sensitivity in found.items()}
    lane = mismatch.lane_draw(devices, seed=5, draw=2, bit=6)
    rx = found["lawdq_rx_dq"]
    shifts = np.array([lane["rx_dq"][device] for device in rx.devices]) * 1e3
    assert byte.rows["draw_rx_offset_mv"][2][6] == pytest.approx(rx.baseline_mv + rx.mv_per_mv @ shifts)
    sampler = found["lawdq_sa"]
    shifts = np.array([lane["sa_e"][device] for device in sampler.devices]) * 1e3
    assert byte.rows["draw_sa_offset_mv"][2][6 * 4 + 2] == pytest.approx(sampler.baseline_mv
                                                                       + sampler.mv_per_mv @ shifts)
    shifts = np.array([lane["detector"][device] for device in sampler.devices]) * 1e3
    assert byte.rows["draw_pd_offset_ps"][2][0] == pytest.approx(
        (sampler.baseline_mv + sampler.mv_per_mv @ shifts) * 1e-3 / 0.03)
    assert set(lane) == {"rx_dq", "sa_q", "sa_qb", "sa_e", "sa_eb", "rx_dqs", "detector"}
