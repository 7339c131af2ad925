import re
from pathlib import Path

import numpy as np
import pytest

from lawdq import decks, mismatch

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
    first = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=1, draws=4, timing=byte_timing())
    again = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=1, draws=4, timing=byte_timing())
    other = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=2, draws=4, timing=byte_timing())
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
    found = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=1, draws=200, timing=byte_timing())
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
    byte = mismatch.draw_byte(found, 0.03, seed=5, draws=3, timing=byte_timing())
    devices = {cell: sensitivity.devices for cell, sensitivity in found.items()}
    devices |= {cell: timing.devices for cell, timing in byte_timing().items()}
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
    assert set(lane) == {"rx_dq", "sa_q", "sa_qb", "sa_e", "sa_eb", "rx_dqs", "detector", "dqs_gate", "dly", "dlyb",
                         "clkbuf", "clkbufb", "qdly", "master1", "master2"}
    # the master's copies carry the draws whose errors the model takes
    quadrature = byte_timing()[mismatch.QUADRATURE]
    for index, unit in enumerate(("master1", "master2")):
        shifts = {device: value * 1e3 for device, value in lane[unit].items()}
        assert byte.rows["draw_qdly_error_ps"][2][index] == pytest.approx(mismatch.rail_error(quadrature, "out", shifts))


# strobe slice timing

ROOT = Path(__file__).resolve().parents[1]


def cell_devices(cell):
    return mismatch.subckt((ROOT / "spice" / f"{cell}.sp").read_text(), cell)[1]


def byte_timing():
    """Distinct sensitivities for every measured device, so a swapped or dropped device shows."""
    def one(cell, rails):
        rise = {output: {device: -0.001 * (index + 1) - 0.0001 * number for index, device in enumerate(devices)}
                for number, (output, devices) in enumerate(rails.items())}
        fall = {output: {device: 0.5 * slope for device, slope in slopes.items()} for output, slopes in rise.items()}
        return mismatch.Timing(cell, cell_devices(cell), rise, fall, {output: 50.0 for output in rails},
                               {output: 51.0 for output in rails})
    return {mismatch.GATE: one(mismatch.GATE, mismatch.GATE_RAILS),
            mismatch.LINE: one(mismatch.LINE, {"out": mismatch.line_measured()}),
            mismatch.BUFFER: one(mismatch.BUFFER, mismatch.BUFFER_RAILS),
            mismatch.QUADRATURE: one(mismatch.QUADRATURE, mismatch.QDLY_RAILS)}


def test_line_path_follows_the_code():
    assert mismatch.line_path(0) == ["dvt_drive_n", "dvt_drive_p", "dvt_restore_n", "dvt_restore_p",
                                     *(f"dvt_{mux}_{side}" for mux in ("mux10a", "mux20a", "mux30a")
                                       for side in ("in_p", "en_p", "en_n", "in_n")),
                                     "dvt_output_n", "dvt_output_p"]
    # code 32 is tap 4: four stage pairs, then mux12a (c3=0), mux21a (c4=0), mux30b (c5=1)
    path = mismatch.line_path(32)
    assert len(path) == 4 + 16 + 12 + 2
    assert "dvt_stage4b_p" in path and "dvt_stage5a_n" not in path
    assert [name for name in path if name.endswith("_in_p")] == ["dvt_mux12a_in_p", "dvt_mux21a_in_p", "dvt_mux30b_in_p"]
    path = mismatch.line_path(63)
    assert "dvt_stage7b_n" in path and "dvt_mux13b_en_n" in path and "dvt_mux21b_in_n" in path
    assert mismatch.line_path(39) == mismatch.line_path(32)
    assert mismatch.line_path(40) != mismatch.line_path(32)
    with pytest.raises(ValueError):
        mismatch.line_path(64)


def test_representatives_cover_the_line():
    assert mismatch.representative("dvt_stage5b_p") == "dvt_stage1b_p"
    assert mismatch.representative("dvt_mux11b_en_n") == "dvt_mux12a_en_n"
    assert mismatch.representative("dvt_mux20b_in_p") == "dvt_mux21a_in_p"
    assert mismatch.representative("dvt_mux30a_in_n") == "dvt_mux30b_in_n"
    assert mismatch.representative("dvt_restore_p") == "dvt_restore_p"
    with pytest.raises(ValueError):
        mismatch.representative("dvt_tail_n")
    assert len(mismatch.line_measured()) == 22
    # the cell carries exactly the devices that some code passes
    assert sorted(cell_devices(mismatch.LINE)) == sorted(mismatch.line_devices())
    assert len(mismatch.line_devices()) == 90


def test_rails_match_the_cells():
    assert sorted(cell_devices(mismatch.GATE)) == sorted(sum(mismatch.GATE_RAILS.values(), []))
    assert sorted(cell_devices(mismatch.QUADRATURE)) == sorted(sum(mismatch.QDLY_RAILS.values(), []))
    assert cell_devices(mismatch.BUFFER) == mismatch.BUFFER_RAILS["out"]
    with pytest.raises(Exception, match="dvt_pd1"):
        mismatch.check_devices(mismatch.GATE, cell_devices(mismatch.GATE)[:-1], sum(mismatch.GATE_RAILS.values(), []))
    with pytest.raises(Exception, match="dvt_extra"):
        mismatch.check_devices(mismatch.BUFFER, [*cell_devices(mismatch.BUFFER), "dvt_extra"], mismatch.BUFFER_RAILS["out"])


def test_known_delay_sensitivities_recovered():
    runs = mismatch.stepped(mismatch.GATE, mismatch.GATE_RAILS)
    assert len(runs) == 6 and runs[0] == {}
    assert runs[1] == {mismatch.GATE: {"dvt_na1": mismatch.DELAY_STEP_MV, "dvt_nc1": mismatch.DELAY_STEP_MV}}
    truth = {"dvt_na1": -0.02, "dvt_na2": -0.004, "dvt_pa1": 0.001, "dvt_nb1": 0.002, "dvt_pb1": -0.03,
             "dvt_nc1": -0.025, "dvt_pc1": 0.0005, "dvt_nd1": 0.003, "dvt_nd2": 0.0, "dvt_pd1": -0.018}
    delays = []
    for run in runs:
        stepped = run.get(mismatch.GATE, {})
        delays.append({output: (14.0 + sum(truth[device] * stepped.get(device, 0.0) for device in devices),
                                13.0 - sum(truth[device] * stepped.get(device, 0.0) for device in devices))
                       for output, devices in mismatch.GATE_RAILS.items()})
    found = mismatch.timing(mismatch.GATE, cell_devices(mismatch.GATE), mismatch.GATE_RAILS, runs, delays)
    for output, devices in mismatch.GATE_RAILS.items():
        for device in devices:
            assert found.rise_ps_per_mv[output][device] == pytest.approx(truth[device], abs=1e-12)
            assert found.fall_ps_per_mv[output][device] == pytest.approx(-truth[device], abs=1e-12)
    assert found.delay_rise_ps == {"out": 14.0, "outb": 14.0}
    with pytest.raises(ValueError):
        mismatch.timing(mismatch.GATE, [], mismatch.GATE_RAILS, runs, delays[:-1])
    twice = runs + [runs[1]]
    with pytest.raises(ValueError, match="2 copies"):
        mismatch.timing(mismatch.GATE, [], mismatch.GATE_RAILS, twice, delays + [delays[1]])


def square(time, edges, delay_rise=0.0, delay_fall=0.0, high=0.7, ramp=10e-12):
    """A clock that starts low and toggles at edges, each edge delayed by its sense's delay."""
    value = np.zeros(time.size)
    for index, at in enumerate(edges):
        rising = index % 2 == 0
        at = at + (delay_rise if rising else delay_fall)
        step = np.clip((time - at) / ramp + 0.5, 0.0, 1.0) * high
        value = value + step if rising else value - step
    return value


def test_edge_delays_by_sense():
    time = np.arange(0, 700e-12, 0.25e-12)
    edges = [100e-12, 300e-12, 500e-12]
    source = square(time, edges)
    output = square(time, edges, 12e-12, 15e-12)
    rise, fall = mismatch.edge_delays(time, source, output, 0.35, 50e-12, 650e-12)
    assert rise == pytest.approx(12.0, abs=0.01) and fall == pytest.approx(15.0, abs=0.01)
    rise, fall = mismatch.edge_delays(time, source, output, 0.35, 50e-12, 200e-12, senses=(1,))
    assert rise == pytest.approx(12.0, abs=0.01) and np.isnan(fall)
    with pytest.raises(ValueError):
        mismatch.edge_delays(time, source, output, 0.35, 50e-12, 200e-12)
    with pytest.raises(ValueError, match="other sense"):
        mismatch.edge_delays(time, source, 0.7 - output, 0.35, 50e-12, 650e-12)
    with pytest.raises(ValueError, match="0 output crossings"):
        mismatch.edge_delays(time, source, np.zeros(time.size), 0.35, 50e-12, 650e-12)
    # a delay past the next input edge is not taken as this edge's
    with pytest.raises(ValueError):
        mismatch.edge_delays(time, source, square(time, edges, 230e-12, 230e-12), 0.35, 50e-12, 650e-12)


def test_copy_taken_at_the_lock():
    def copy(delay, slope):
        rails = {"out": {"dvt_drive1_n": slope}, "outb": {"dvt_drive1b_n": 2 * slope}}
        return mismatch.Timing(mismatch.QUADRATURE, ["dvt_drive1_n", "dvt_drive1b_n"], rails, rails,
                               {"out": delay - 1.0, "outb": delay}, {"out": delay + 1.0, "outb": delay})
    found = mismatch.at_lock(copy(35.0, -0.02), copy(70.0, -0.06))
    # 50 ps lies 15/35 of the way from code 0 to code 63
    weight = 15.0 / 35.0
    assert found.rise_ps_per_mv["out"]["dvt_drive1_n"] == pytest.approx(-0.02 - 0.04 * weight)
    assert found.rise_ps_per_mv["outb"]["dvt_drive1b_n"] == pytest.approx(2 * (-0.02 - 0.04 * weight))
    assert "code 27.0" in found.note
    with pytest.raises(ValueError):
        mismatch.at_lock(copy(52.0, -0.02), copy(70.0, -0.06))
    with pytest.raises(ValueError):
        mismatch.at_lock(copy(70.0, -0.06), copy(35.0, -0.02))


def test_rail_and_line_errors_known_answer():
    timing = byte_timing()
    gate = timing[mismatch.GATE]
    shifts = {device: 0.0 for device in gate.devices} | {"dvt_na1": 10.0, "dvt_pb1": -5.0, "dvt_nc1": 7.0}
    # out: na1 is -0.001, pb1 is -0.005; outb's nc1 (-0.0011) does not reach out
    assert mismatch.rail_error(gate, "out", shifts) == pytest.approx(-0.001 * 10 + 0.005 * 5)
    assert mismatch.rail_error(gate, "outb", shifts) == pytest.approx(-0.0011 * 7)
    with pytest.raises(ValueError, match="dvt_pb1"):
        mismatch.rail_error(gate, "out", {"dvt_na1": 1.0})
    line = timing[mismatch.LINE]
    shifts = {device: 0.0 for device in line.devices}
    shifts |= {"dvt_stage1a_n": 1.0, "dvt_stage2a_n": 2.0, "dvt_stage3a_n": 3.0, "dvt_stage4a_n": 4.0,
               "dvt_stage5a_n": 100.0, "dvt_mux10a_in_p": 100.0}
    slope = line.rise_ps_per_mv["out"]["dvt_stage1a_n"]
    # stage 5 and mux10a are off the path at code 32
    assert mismatch.line_error(line, shifts) == pytest.approx(10.0 * slope)
    assert mismatch.line_error(line, shifts, code=47) == pytest.approx(110.0 * slope)
    del shifts["dvt_stage3a_n"]
    with pytest.raises(ValueError, match="stage3a_n"):
        mismatch.line_error(line, shifts)


def test_timing_rows_from_the_draw():
    timing = byte_timing()
    byte = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=3, draws=2, timing=timing)
    assert byte.rows["draw_clock_error_ps"].shape == (2, 2)
    assert byte.rows["draw_qdly_error_ps"].shape == (2, 4)

    def shifts(unit, cell):
        devices = timing[cell].devices
        return dict(zip(devices, mismatch.threshold_shifts(devices, 3, 1, unit)))

    def rail(cell, output, unit):
        slopes = timing[cell].rise_ps_per_mv[output]
        drawn = shifts(unit, cell)
        return sum(slope * drawn[device] for device, slope in slopes.items())

    line = timing[mismatch.LINE].rise_ps_per_mv["out"]
    drawn = shifts("strobe.dlyb", mismatch.LINE)
    clk_eb = (rail(mismatch.GATE, "outb", "strobe.gate") + rail(mismatch.BUFFER, "out", "strobe.bufb")
              + sum(line[mismatch.representative(device)] * drawn[device] for device in mismatch.line_path(32)))
    assert byte.rows["draw_clock_error_ps"][1][1] == pytest.approx(clk_eb)
    assert byte.rows["draw_clock_error_ps"][1][0] != pytest.approx(clk_eb)
    copies = byte.rows["draw_qdly_error_ps"][1]
    assert copies[0] == pytest.approx(rail(mismatch.QUADRATURE, "out", "strobe.master1"))
    assert copies[1] == pytest.approx(rail(mismatch.QUADRATURE, "out", "strobe.master2"))
    assert copies[2] == pytest.approx(rail(mismatch.QUADRATURE, "out", "strobe.qdly"))
    assert copies[3] == pytest.approx(rail(mismatch.QUADRATURE, "outb", "strobe.qdly"))
    assert copies[2] != pytest.approx(copies[3])
    with pytest.raises(ValueError, match="delay sensitivities"):
        mismatch.draw_byte(byte_sensitivities(), 0.03, seed=3, draws=2)
    partial = {cell: found for cell, found in timing.items() if cell != mismatch.BUFFER}
    with pytest.raises(ValueError, match="delay sensitivities"):
        mismatch.draw_byte(byte_sensitivities(), 0.03, seed=3, draws=2, timing=partial)


def test_timing_spread_known_answer():
    timing = byte_timing()
    rail, out, outb = mismatch.timing_sigma(timing)
    slopes = np.array(list(timing[mismatch.QUADRATURE].rise_ps_per_mv["out"].values()))
    assert out == pytest.approx(15.0 * np.sqrt(np.sum(slopes ** 2)))
    other = np.array(list(timing[mismatch.QUADRATURE].rise_ps_per_mv["outb"].values()))
    assert outb == pytest.approx(15.0 * np.sqrt(np.sum(other ** 2)))
    byte = mismatch.draw_byte(byte_sensitivities(), 0.03, seed=1, draws=400, timing=timing)
    assert byte.rows["draw_clock_error_ps"].std(axis=0) == pytest.approx([rail, rail], rel=0.1)
    assert byte.rows["draw_qdly_error_ps"].std(axis=0) == pytest.approx([out, out, out, outb], rel=0.1)
    assert any(note.startswith("draw_clock_error_ps") for note in byte.notes)
    assert any(note.startswith("draw_qdly_error_ps") for note in byte.notes)


def test_lane_strobe_slice_carries_the_model_draw():
    timing = byte_timing()
    found = byte_sensitivities()
    byte = mismatch.draw_byte(found, 0.03, seed=5, draws=3, timing=timing)
    devices = {cell: sensitivity.devices for cell, sensitivity in found.items()}
    devices |= {cell: item.devices for cell, item in timing.items()}
    lane = mismatch.lane_draw(devices, seed=5, draw=2, bit=6)

    def rail(cell, output, block):
        return sum(slope * lane[block][device] * 1e3 for device, slope in timing[cell].rise_ps_per_mv[output].items())

    line = timing[mismatch.LINE].rise_ps_per_mv["out"]
    clk_e = (rail(mismatch.GATE, "out", "dqs_gate") + rail(mismatch.BUFFER, "out", "clkbuf")
             + sum(line[mismatch.representative(device)] * lane["dly"][device] * 1e3
                   for device in mismatch.line_path(32)))
    assert byte.rows["draw_clock_error_ps"][2][0] == pytest.approx(clk_e)
    assert byte.rows["draw_qdly_error_ps"][2][2] == pytest.approx(rail(mismatch.QUADRATURE, "out", "qdly"))
    assert byte.rows["draw_qdly_error_ps"][2][3] == pytest.approx(rail(mismatch.QUADRATURE, "outb", "qdly"))
    assert set(lane["dly"]) == set(mismatch.line_devices())


def test_new_units_leave_the_old_draws_alone():
    # values of the code before the strobe slice's timing units were added
    assert mismatch.skews(1, 0) == pytest.approx([-14.79587079, -6.23295, -9.95148181, 3.52019254, 10.1140411,
                                                  11.64005442, 2.99838647, 2.70762807])
    assert mismatch.threshold_shifts(["a", "b", "c"], 1, 3, "strobe.detector") == pytest.approx(
        [-2.33533487, -20.60214342, 22.67548122])
    assert mismatch.threshold_shifts(["a", "b"], 7, 0, "bit0.rx_dq") == pytest.approx([0.0184523, 4.48118306])
    names = [name for name, _ in mismatch.units()]
    assert len(names) == len(set(names))
    assert names.index("byte.skew") == 42 and names[-1] == "strobe.master2"
    assert [mismatch.stream(unit) for unit in ("strobe.gate", "strobe.dly", "strobe.dlyb", "strobe.qdly")] == [43, 44, 45, 48]


def test_strobe_slice_hands_on_every_timing_draw():
    text = (ROOT / "spice" / "lawdq_strobe.sp").read_text()
    statements = re.sub(r"\n\+", " ", text).splitlines()
    for instance, cell, prefix in (("Xgate", mismatch.GATE, "gate"), ("Xdly", mismatch.LINE, "dly"),
                                   ("Xdlyb", mismatch.LINE, "dlyb"), ("Xbuf", mismatch.BUFFER, "buf"),
                                   ("Xbufb", mismatch.BUFFER, "bufb"), ("Xqdly", mismatch.QUADRATURE, "qdly")):
        line = next(statement for statement in statements if statement.startswith(instance + " "))
        handed = dict(re.findall(r"\b(dvt_\w+)=\{(\w+)\}", line))
        assert handed == {device: f"{prefix}_{device[4:]}" for device in cell_devices(cell)}
    from lawdq import lane
    shifts = {device: 0.001 for device in cell_devices(mismatch.QUADRATURE)}
    assert "qdly_drive1b_p=0.001" in decks.dvt_parameters("qdly", shifts, "lawdq_strobe")
    with pytest.raises(ValueError, match="qdly_tail"):
        decks.dvt_parameters("qdly", {"dvt_tail": 0.001}, "lawdq_strobe")


def test_timing_decks_step_one_device_a_rail():
    text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in mismatch.TIMED)
    loads = {"clock_n": 22, "clock_p": 8, "copy_n": 7, "copy_p": 7, "divider_n": 2, "divider_p": 2,
             "detector_n": 20, "detector_p": 6}
    deck, runs, _, probes = mismatch.rail_deck(text, 0.7, loads)
    assert len(runs) == 1 + 22 + 4
    copies = [line for line in deck.splitlines() if line.startswith("Xline")]
    assert copies[0].endswith("lawdq_dly")
    assert copies[6].endswith("lawdq_dly dvt_stage1a_p=0.01")
    # every copy drives its code pins from its own inverters
    assert copies[3].startswith("Xline3 in3 c0_3 c1_3 c2_3 c3_3 c4_3 c5_3 line3 ")
    assert sum(bool(re.match(r"Xcode5_\d+ ", line)) for line in deck.splitlines()) == len(runs)
    assert sum(line.startswith("Xcode5_quadrature") for line in deck.splitlines()) == (len(runs) + 1) // 2
    assert "dvt_output_p=0.01" in next(line for line in deck.splitlines() if line.startswith("Xbuffer26 "))
    assert "Xpins26 clock26 vdd vss lawdq_clockload clock_n=22 clock_p=8" in deck.splitlines()
    assert "13f" not in deck
    deck, runs, _, _ = mismatch.quadrature_deck(text, 0.7, loads)
    assert "dvt_predrive_n=0.01 dvt_predriveb_n=0.01" in next(line for line in deck.splitlines()
                                                                if line.startswith("Xcopy5 "))
    # clk_e carries the divider, clk_eb the detector, and both the master's first copy
    lines = deck.splitlines()
    assert "Npins5_divider_n vss clock5 vss vss nmos_rvt l=20n nfin=2" in lines
    assert "Npinsb5_detector_p vdd clockb5 vdd vdd pmos_lvt l=20n nfin=6" in lines
    assert "Npins_qb5_copy0_n vss qb5 vss vss nmos_slvt l=20n nfin=7" in lines
    deck, runs, _, _ = mismatch.gate_deck(text, 0.7)
    assert len(runs) == 6 and "uic" in deck
    broken = text.replace(" delvtrand={dvt_nd2}", "").replace("dvt_nd2=0 ", "")
    with pytest.raises(Exception, match="dvt_nd2"):
        mismatch.gate_deck(broken, 0.7)
