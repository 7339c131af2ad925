from pathlib import Path

import numpy as np
import pytest

from lawdq import blocks

CASES = Path(__file__).parent / "cases"


def values(draws=2):
    found = {"corner": "tt", "vdd_v": 0.7, "pulse_step_ps": 0.5, "vref_v": 0.15, "jitter_ps": 1.0, "draws": draws}
    for index, name in enumerate(("pulse_victim_v", "pulse_xtalk_v", "pulse_strobe_v")):
        found[name] = np.linspace(0, 0.1 * (index + 1), 50)
    for name, width in blocks.NAMES.items():
        if name not in found:
            found[name] = np.arange(width) * 0.5 - 3.0 if width > 1 else 12.5
    for name, width in blocks.DRAWN.items():
        found[name] = np.arange(draws * width, dtype=float).reshape(draws, width) - 4.0
    return found


def written(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    return path


def test_round_trip(tmp_path):
    sent = values()
    read = blocks.read_parameters(written(tmp_path, blocks.format_parameters(sent, notes=["made here"])))
    assert read["corner"] == "tt"
    assert read["draws"] == 2
    assert read["rx_trim_mv"] == pytest.approx(sent["rx_trim_mv"])
    assert read["draw_sa_offset_mv"].shape == (2, 32)
    assert read["draw_sa_offset_mv"] == pytest.approx(sent["draw_sa_offset_mv"])
    assert read["draw_dqs_offset_mv"][:, 0] == pytest.approx([-4.0, -3.0])
    assert read["sa_resolve_ps"] == 12.5


def test_the_model_case_reads():
    read = blocks.read_parameters(CASES / "lawdq_model_tt.txt")
    assert read["draw_skew_ps"].shape == (read["draws"], 8)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("sa_resolve_ps 12.5\n", ""),
    lambda text: text.replace("sa_resolve_ps 12.5", "sa_resolve_ps 12..5"),
    lambda text: text.replace("sa_resolve_ps 12.5", "sa_resolve_ps nan"),
    lambda text: text.replace("sa_resolve_ps 12.5", "sa_resolve_ps 12.5 13"),
    lambda text: text.replace("sa_resolve_ps 12.5", "sa_resolve_time_ps 12.5"),
    lambda text: text + "jitter_ps 1\n",
    lambda text: text.replace("draws 2", "draws 3"),
    lambda text: text.replace("draws 2", "draws 1.5"),
    lambda text: text.replace("rx_trim_mv -3 ", "rx_trim_mv "),
    lambda text: text.replace("corner tt", "corner"),
    lambda text: text.replace("pulse_strobe_v 0 ", "pulse_strobe_v "),
])
def test_bad_files_fail(tmp_path, change):
    text = blocks.format_parameters(values())
    changed = change(text)
    assert changed != text
    with pytest.raises(ValueError):
        blocks.read_parameters(written(tmp_path, changed))


def test_format_needs_every_name():
    sent = values()
    del sent["data_delay_rise_ps"]
    with pytest.raises(ValueError, match="data_delay_rise_ps"):
        blocks.format_parameters(sent)


# trims from bench figures

def test_trim_interpolated_between_measured_codes():
    measured = {-31: -99.2, -16: -52.0, -15: -48.0, 15: 49.0, 16: 53.0, 31: 101.0}
    found = {f"dq_trim_{'m' if code < 0 else 'p'}{abs(code)}_mv": value for code, value in measured.items()}
    found |= {"dq_trim_p0_mv": 0.4, "dq_trim_m0_mv": -0.6, "dq_trim_max_mv": 101.0, "dqs_trim_p31_mv": 7.0}
    curve = blocks.trim_curve(found, "dq_", 31)
    assert curve.size == 63
    for code, value in measured.items():
        assert curve[code + 31] == pytest.approx(value - 0.4)
    assert curve[31] == 0.0
    assert curve[31 + 8] == pytest.approx((49.0 - 0.4) * 8 / 15)
    assert curve[31 - 23] == pytest.approx(-52.0 + (-99.2 + 52.0) * 7 / 15 - 0.4)
    without_plus_zero = dict(found)
    del without_plus_zero["dq_trim_p0_mv"]
    assert blocks.trim_curve(without_plus_zero, "dq_", 31)[31 + 15] == pytest.approx(49.6)
    del without_plus_zero["dq_trim_m0_mv"]
    relative = blocks.trim_curve(without_plus_zero, "dq_", 31)
    assert relative[31] == 0.0
    assert relative[31 + 15] == pytest.approx(49.0)
    assert relative[31 + 1] == pytest.approx(49.0 / 15)


def test_trim_needs_both_ends():
    with pytest.raises(ValueError, match="m15"):
        blocks.trim_curve({"trim_p15_mv": 90.0, "trim_m14_mv": -80.0}, "", 15)
    with pytest.raises(ValueError, match="outside"):
        blocks.trim_curve({"trim_p16_mv": 90.0, "trim_p15_mv": 90.0, "trim_m15_mv": -90.0}, "", 15)


def test_trim_oriented_to_raise_the_threshold():
    curve = np.linspace(-90, 95, 31)
    assert blocks.oriented(curve, 1.0) == pytest.approx(curve)
    assert blocks.oriented(curve, -1.0) == pytest.approx(-curve)
    assert blocks.oriented(-curve, -1.0) == pytest.approx(-curve)
    with pytest.raises(ValueError):
        blocks.oriented(curve, 0.0)


# quadrature table

def edge_wave(times, senses, grid, vdd=0.7, width=20e-12, start=0.0):
    level = np.full(grid.size, start)
    for at, sense in zip(times, senses):
        ramp = np.clip((grid - at) / width + 0.5, 0.0, 1.0)
        level = np.where(grid >= at - width / 2, (1 - ramp) * level + ramp * (vdd if sense > 0 else 0.0), level)
    return level


def qdly_edges():
    """The lead edge and every strobe edge of the qdly table's run, by code."""
    starts = blocks.qdly_starts()
    return starts, [[blocks.QDLY_SETTLE]] + [[start + blocks.QDLY_SETTLE + edge * blocks.qdly_spacing(code)
                                              for edge in range(2)]
                                             for start, code in zip(starts, blocks.QDLY_CODES)]


def test_qdly_spacing_grows_with_the_code():
    assert blocks.qdly_spacing(0) == pytest.approx(105e-12)
    assert blocks.qdly_spacing(63) == pytest.approx(150e-12)
    starts = blocks.qdly_starts()
    assert starts.size == 65 and np.all(np.diff(np.diff(starts)) > 0)
    assert starts[-1] == pytest.approx(145e-12 + 64 * 40e-12 + 2 * 64 * 127.5e-12)


def test_qdly_delays_known_answer():
    starts, edges = qdly_edges()
    grid = np.arange(0, starts[-1], 0.5e-12)
    clock_times, delayed_times, senses = [], [], []
    sense = 1
    for code, times in zip([0] + blocks.QDLY_CODES, edges):
        for at in times:
            clock_times.append(at)
            # rising 30 ps + 0.6 ps a code; the falling edges, which are not taken, 5 ps longer
            delay = 30e-12 + 0.6e-12 * code + (5e-12 if sense < 0 else 0.0)
            delayed_times.append(at + delay)
            senses.append(sense)
            sense = -sense
    clock = edge_wave(clock_times, senses, grid)
    delayed = edge_wave(delayed_times, senses, grid)
    table, slope = blocks.qdly_delays(grid, clock, delayed, 0.7, starts)
    assert table == pytest.approx(30.0 + 0.6 * np.arange(64), abs=0.02)
    assert slope == pytest.approx(0.7 / 20, rel=0.02)


def test_qdly_delay_longer_than_the_spacing_fails():
    starts, edges = qdly_edges()
    grid = np.arange(0, starts[-1], 1e-12)
    times = sum(edges, [])
    senses = [1 if index % 2 == 0 else -1 for index in range(len(times))]
    clock = edge_wave(times, senses, grid)
    delayed = edge_wave([at + 120e-12 for at in times], senses, grid)
    with pytest.raises(ValueError, match="other sense"):
        blocks.qdly_delays(grid, clock, delayed, 0.7, starts)


def test_qdly_delays_missing_edge_fails():
    starts, _ = qdly_edges()
    grid = np.arange(0, starts[-1], 1e-12)
    clock = edge_wave([blocks.QDLY_SETTLE], [1], grid)
    with pytest.raises(ValueError):
        blocks.qdly_delays(grid, clock, clock, 0.7, starts)


# pad-to-clock paths

def test_path_figures_known_answer():
    # dq_d follows the data pad through a 30 ps first-order response, 250 ps after its crossing
    # when rising and 256 ps when falling; clk_e rises 240 ps after a rising strobe pad crossing
    # and clk_eb 246 ps after a falling one
    ui = blocks.UI
    grid = np.arange(0, 7e-9, 0.5e-12)
    start = blocks.PATH_SETTLE
    bits = blocks.path_pattern()
    levels = np.concatenate([[0], bits])
    data_times = [start + 200e-12 + index * ui for index in range(bits.size) if levels[index + 1] != levels[index]]
    data_senses = [1 if levels[index + 1] else -1 for index in range(bits.size) if levels[index + 1] != levels[index]]
    pad = edge_wave(data_times, data_senses, grid, vdd=0.3, width=30e-12)
    from lawdq import measure
    inputs, senses = measure.crossings(grid, measure.first_order(grid, pad, 30e-12), 0.15)
    outputs = inputs + np.where(senses > 0, 250e-12, 256e-12)
    strobe = [start + 203e-12 + index * ui for index in range(bits.size + 2)]
    strobe_senses = [1 if index % 2 == 0 else -1 for index in range(len(strobe))]
    wave = {"time": grid, "v(pad1)": pad, "v(vref)": np.full(grid.size, 0.15),
            "v(padp)": edge_wave(strobe, strobe_senses, grid, vdd=0.3),
            "v(padn)": edge_wave(strobe, [-sense for sense in strobe_senses], grid, vdd=0.3, start=0.3),
            "v(dq_d)": edge_wave(outputs, senses, grid, width=10e-12),
            }
    # the clocks follow the strobe pads' response through the same 30 ps
    pads = wave["v(padp)"] - wave["v(padn)"]
    strobe_at, strobe_sense = measure.crossings(grid, measure.first_order(grid, pads, 30e-12), 0.0)
    strobe_sense = strobe_sense[strobe_at > start]
    strobe_at = strobe_at[strobe_at > start]
    wave["v(clk_e)"] = edge_wave([at + 240e-12 for at in strobe_at], strobe_sense, grid, width=10e-12)
    wave["v(clk_eb)"] = edge_wave([at + 246e-12 for at in strobe_at], -strobe_sense, grid, width=10e-12, start=0.7)
    wave["v(dq_db)"] = 0.7 - wave["v(dq_d)"]
    found = blocks.path_figures(wave, 0.7, start)
    assert found["rx_tau_ps"] == pytest.approx(30.0, abs=1.0)
    assert found["data_delay_rise_ps"] == pytest.approx(250.0, abs=0.5)
    assert found["data_delay_fall_ps"] == pytest.approx(256.0, abs=0.5)
    assert found["strobe_delay_rise_ps"] == pytest.approx(240.0, abs=0.5)
    assert found["strobe_delay_fall_ps"] == pytest.approx(246.0, abs=0.5)


def test_path_figures_missing_crossing_fails():
    grid = np.arange(0, 7e-9, 0.5e-12)
    wave = {name: np.zeros(grid.size) for name in blocks.PATH_PROBES}
    wave["time"] = grid
    with pytest.raises(ValueError, match="crossings"):
        blocks.path_figures(wave, 0.7, blocks.PATH_SETTLE)


def test_write_parameters_from_block_results(tmp_path, monkeypatch):
    from lawdq import mismatch

    def sensitivity(cell, direction):
        return mismatch.Sensitivity(cell, ["dvt_a", "dvt_b"], np.array([1.0, -0.5]), -1.0, direction)

    def timing(cell, devices, rails):
        rise = {output: {device: -0.02 for device in measured} for output, measured in rails.items()}
        return mismatch.Timing(cell, devices, rise, rise, {output: 50.0 for output in rails},
                               {output: 50.0 for output in rails})

    sent = values()
    results = {
        "dly": {name: sent[name] for name in ("dly_table_ps", "dly_rise_table_ps", "dly_fall_table_ps")},
        "rx": {"dqs_delay_rise_ps": 29.0, "dqs_delay_fall_ps": 28.0, "rx_wake_ns": 0.2, "rx_trim_mv": np.arange(-31, 32) * 3.0,
               "dqs_trim_mv": np.arange(-31, 32) * 3.0},
        "duty": {"dqs_duty_ps": np.arange(-31, 32) * 0.8 + 3.0},
        "sampler": {"sa_aperture_rise_ps": 2.0, "sa_aperture_fall_ps": 1.0, "sa_slope_v_per_ps": 0.03,
                    "sa_resolve_ps": 40.0, "sa_trim_mv": np.arange(-15, 16) * 6.0},
        "path": {"rx_tau_ps": 30.0, "data_delay_rise_ps": 250.0, "data_delay_fall_ps": 256.0,
                 "strobe_delay_rise_ps": 240.0, "strobe_delay_fall_ps": 246.0, "path_residual_ps": 1.5},
        "qdly": {"qdly_table_ps": sent["qdly_table_ps"], "clock_slope_v_per_ps": 0.033},
        "pulses": {name: sent[name] for name in ("pulse_step_ps", "pulse_victim_v", "pulse_xtalk_v", "pulse_strobe_v")},
        "sensitivity_lawdq_rx_dq": sensitivity("lawdq_rx_dq", 1.0),
        "sensitivity_lawdq_rx_dqs": sensitivity("lawdq_rx_dqs", 1.0),
        "sensitivity_lawdq_sa": sensitivity("lawdq_sa", -1.0),
        "timing_gate": timing(mismatch.GATE, sum(mismatch.GATE_RAILS.values(), []), mismatch.GATE_RAILS),
        "timing_rail": {mismatch.LINE: timing(mismatch.LINE, mismatch.line_devices(), {"out": mismatch.line_measured()}),
                        mismatch.BUFFER: timing(mismatch.BUFFER, mismatch.BUFFER_RAILS["out"], mismatch.BUFFER_RAILS)},
        "timing_qdly": timing(mismatch.QUADRATURE, sum(mismatch.QDLY_RAILS.values(), []), mismatch.QDLY_RAILS),
    }
    monkeypatch.setattr(blocks, "run_blocks", lambda corner: results)

    class Corner:
        name, vdd, params, seed, folder = "ss_hot", 0.665, {"vref": 0.15}, 1, tmp_path

    read = blocks.read_parameters(blocks.write_parameters(Corner(), draws=3))
    assert read["corner"] == "ss_hot" and read["draws"] == 3
    assert read["data_delay_fall_ps"] == 256.0 and read["strobe_delay_rise_ps"] == 240.0
    assert read["rx_wake_ns"] == 0.2
    assert read["rx_trim_mv"][-1] == pytest.approx(93.0)
    assert read["dqs_duty_ps"][0] == pytest.approx(-21.8) and read["dqs_duty_ps"][31] == pytest.approx(3.0)
    # this sampler's positive codes lower its threshold, so its table turns over
    assert read["sa_trim_mv"][-1] == pytest.approx(-90.0)
    assert read["draw_sa_offset_mv"].shape == (3, 32)
    assert read["draw_qdly_error_ps"].shape == (3, 4) and np.all(read["draw_qdly_error_ps"] != 0)
    assert read["draw_clock_error_ps"].shape == (3, 2) and np.all(read["draw_clock_error_ps"] != 0)


def duty_names(measured):
    return {f"dqs_duty_{'m' if code < 0 else 'p'}{abs(code)}_ps": value for code, value in measured.items()}


DUTY_CODES = {-31: -26.0, -8: -1.5, 0: 3.5, 16: 14.0, 31: 33.0}
DUTY = duty_names(DUTY_CODES)


def test_receiver_figures_take_trims_and_strobe_delays():
    found = {"dq_delay_rise_ps": 31.0, "dq_delay_fall_ps": 32.0, "dqs_delay_rise_ps": 29.0,
             "dqs_delay_fall_ps": 28.0, "dq_edge_ps": 6.0, "rx_wake_ns": 0.18, "dqs_wake_ns": 0.25,
             "dq_trim_wake_ns": 0.2}
    found |= {f"{side}_trim_{sign}{code}_mv": (1 if sign == "p" else -1) * code * 4.0
              for side in ("dq", "dqs") for sign in "pm" for code in (1, 31)}
    found |= DUTY
    figures = blocks.receiver_figures(found)
    assert figures["dqs_delay_fall_ps"] == 28.0 and figures["dqs_delay_rise_ps"] == 29.0
    assert figures["rx_trim_mv"][-1] == pytest.approx(124.0)
    assert figures["rx_wake_ns"] == 0.25
    assert "dqs_duty_ps" not in figures
    del found["dqs_delay_fall_ps"]
    with pytest.raises(Exception):
        blocks.receiver_figures(found)


def test_wake_is_the_later_receiver_in_either_order():
    found = {"dqs_delay_rise_ps": 29.0, "dqs_delay_fall_ps": 28.0} | DUTY
    found |= {f"{side}_trim_{sign}31_mv": (1 if sign == "p" else -1) * 120.0 for side in ("dq", "dqs") for sign in "pm"}
    wakes = {"rx_wake_ns": 0.4, "dqs_wake_ns": 0.1, "dq_trim_wake_ns": 0.2}
    for order in ((0.4, 0.1, 0.2), (0.1, 0.4, 0.2), (0.1, 0.2, 0.4)):
        assert blocks.receiver_figures(found | dict(zip(wakes, order)))["rx_wake_ns"] == 0.4
    with pytest.raises(Exception, match="dqs_wake_ns"):
        blocks.receiver_figures(found | {"rx_wake_ns": 0.1, "dq_trim_wake_ns": 0.1})
    with pytest.raises(Exception, match="dq_trim_wake_ns"):
        blocks.receiver_figures(found | {"rx_wake_ns": 0.1, "dqs_wake_ns": 0.1})


# the sampler bench's clocks against the lane's byte

SAMPLER_CLOCKS = ("clk", "clk_a", "clk_tm", "clk_tp")


def sampler_bench_clocks(tmp_path):
    """Per clock net of the sampler bench: fins of every gate on it, dummy bits, samplers, wires, buffers."""
    from types import SimpleNamespace

    from lawdq import decks, netlist

    cells = "\n".join((decks.ROOT / "spice" / f"{cell}.sp").read_text()
                      for cell in ("lawdq_sa", "lawdq_demux4", "lawdq_clkbuf", "lawdq_dqbuf", "lawdq_qdly", "lawdq_div4"))
    (tmp_path / "tt.sp").write_text(cells)
    loads = decks.fanout_loads(SimpleNamespace(netlist=tmp_path / "tt.sp"))

    lines = (decks.ROOT / "benches" / "sampler.sp").read_text().splitlines()[1:]
    lines = lines[:lines.index(".control")]
    found = {net: {"dummies": 0, "samplers": 0, "wires": 0, "buffers": 0} for net in SAMPLER_CLOCKS}
    kept = []
    for line in lines:
        words = line.split()
        nodes = [word for word in words if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if nodes[-1] == "lawdq_bitload":
            assert {word.split("=")[0]: int(word.split("=")[1]) for word in words if "=" in word} == \
                {"clock_n": loads["clock_n"], "clock_p": loads["clock_p"]}, line
            for net in set(nodes[1:5]) & set(SAMPLER_CLOCKS):
                found[net]["dummies"] += nodes[1:5].count(net)
            continue
        if nodes[-1] == "lawdq_sa" and nodes[4] in found:
            found[nodes[4]]["samplers"] += 1
        if nodes[-1] == "lawdq_clkbuf" and nodes[2] in found:
            found[nodes[2]]["buffers"] += 1
        if words[0][0].lower() == "c" and nodes[1] in found:
            found[nodes[1]]["wires"] += 1
        kept.append(line)
    text = cells + "\n.subckt sampler_bench " + " ".join(SAMPLER_CLOCKS) + "\n" + "\n".join(kept) + "\n.ends\n"
    for net in SAMPLER_CLOCKS:
        fins = netlist.gate_fins(text, "sampler_bench", net)
        found[net]["n"] = fins["n"] + found[net]["dummies"] * loads["clock_n"]
        found[net]["p"] = fins["p"] + found[net]["dummies"] * loads["clock_p"]
    return found, loads


def test_sampler_bench_clocks_carry_eight_bits(tmp_path):
    found, loads = sampler_bench_clocks(tmp_path)
    for net, clock in found.items():
        assert clock["buffers"] == 1, net
        assert clock["samplers"] + clock["dummies"] == 8, net
        assert clock["wires"] == clock["samplers"], net
        assert (clock["n"], clock["p"]) == (8 * loads["clock_n"], 8 * loads["clock_p"]), net

def test_the_duty_case_reads():
    read = blocks.read_parameters(CASES / "lawdq_model_tt_duty.txt")
    assert read["dqs_duty_ps"].shape == (63,)
    # rising less falling delay grows with the code, as the trim's threshold does
    assert np.all(np.diff(read["dqs_duty_ps"]) > 0)
    assert np.all(np.diff(read["dqs_trim_mv"]) > 0)


def test_channel_pulses_see_the_lane_pads(tmp_path, monkeypatch):
    from lawdq import decks

    seen = {}

    def simulated(corner, name, body):
        seen[name] = body
        raise RuntimeError("deck only")

    class Corner:
        params, folder = {"vddq": 0.5}, tmp_path

    monkeypatch.setattr(blocks.ngspice, "run", simulated)
    with pytest.raises(RuntimeError, match="deck only"):
        blocks.channel_pulses(Corner())
    pulse = seen["pulses"].splitlines()
    codes = {"vdd": 0.7, "vddq": 0.5, "bit": 32, "strobe": 32, "qdly": 32, "rx_trim": 0, "dqs_trim": 0,
             "tq": 0, "tqb": 0, "te": 0, "teb": 0, "loads": {"clock_n": 22, "clock_p": 8, "load_n": 144, "load_p": 64}}
    quiet = np.zeros(sum(decks.BITS), dtype=int)
    lane = decks.lane_deck(codes, [quiet, quiet, quiet], [0.0, 0.0, 0.0])[0].splitlines()

    def values(lines, prefix):
        return {line.split()[-1] for line in lines if line.startswith(prefix)}

    # ODT and pad capacitance at every pad, the DRAM pad, and the driver's 40 ohm, as in the lane
    assert values(pulse, "Rodt_") == values(lane, "Rodt_") == {"{60*rscale}"}
    assert values(pulse, "Cpad_") == values(lane, "Cpad_") == {"200f"}
    assert values(pulse, "Cdram_") == values(lane, "Cdram") == {"200f"}
    assert values(pulse, "Rdrive_") == {"40"}
    assert "ron=40" in next(line for line in lane if line.startswith(".model driver"))
    assert decks.EDGE == 30e-12


def test_duty_interpolated_and_kept_at_code_zero():
    curve = blocks.duty_curve(DUTY | {"dqs_trim_p31_mv": 7.0, "dq_duty_p31_ps": 99.0}, "dqs_", 31)
    assert curve.size == 63
    assert curve[0] == -26.0 and curve[31] == 3.5 and curve[62] == 33.0
    assert curve[31 - 8] == -1.5
    assert curve[31 + 8] == pytest.approx(3.5 + (14.0 - 3.5) * 8 / 16)
    assert curve[31 - 20] == pytest.approx(-26.0 + (-1.5 + 26.0) * 11 / 23)
    # the other sign's order of unequal values
    flipped = duty_names({-code: -value for code, value in DUTY_CODES.items()})
    assert blocks.duty_curve(flipped, "dqs_", 31) == pytest.approx(-curve[::-1])


@pytest.mark.parametrize("change", [
    lambda found: found.pop("dqs_duty_p0_ps"),
    lambda found: found.pop("dqs_duty_m31_ps"),
    lambda found: found.update(dqs_duty_p32_ps=40.0),
    lambda found: found.update(dqs_duty_p16_ps=float("nan")),
    lambda found: found.update(dqs_duty_m0_ps=4.0),
])
def test_duty_bad_figures_fail(change):
    found = dict(DUTY)
    change(found)
    with pytest.raises(ValueError):
        blocks.duty_curve(found, "dqs_", 31)


def test_block_run_marks_the_rx_bench(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from lawdq import decks

    decks_seen = {}
    cells = tmp_path / "cells.sp"
    cells.write_text("\n".join((decks.ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("lawdq_rx_dq", "lawdq_rx_dqs")))
    sweep = " ".join(str(value) for value in range(45))

    def run(corner, name, body):
        decks_seen[name] = body
        return "\n".join(f"{name} = {value}" for name, value in DUTY.items()) + (
            "\ndqs_delay_rise_ps = 29\ndqs_delay_fall_ps = 28\nrx_wake_ns = 0.2\ndqs_wake_ns = 0.3\ndq_trim_wake_ns = 0.1\n"
            + "\n".join(f"{side}_trim_{sign}31_mv = {(1 if sign == 'p' else -1) * 95}" for side in ("dq", "dqs")
                         for sign in "pm")) + (f"\nrx_strobe_sweep: {sweep}\n" if name == "rx_dqs" else "")

    monkeypatch.setattr(blocks.ngspice, "run", run)
    figures = blocks.receivers(SimpleNamespace(netlist=cells))
    assert figures["rx_wake_ns"] == 0.3
    assert list(decks_seen) == ["rx_dqs", "rx_dq"]
    for name, (part, receiver, loads) in blocks.RECEIVER_PARTS.items():
        body = decks_seen[name]
        assert body.count(blocks.BLOCK_RUN) == 1 and body.count(part) == 1
        assert body.index(".control") < body.index(blocks.BLOCK_RUN) < body.index("tran")
        assert "if $?rx_block_run" in body
    # the strobe deck leaves the DQ receiver out, and its inputs as gate fins on en and the trim code
    lines = decks_seen["rx_dqs"].splitlines()
    assert not any(line.split()[:1] in (["Xrx"], ["Xrxload"]) for line in lines)
    assert any(line.startswith("NXrx_en_n vss en ") for line in lines)
    assert any(line.startswith("Xrs ") for line in lines)
    # the DQ deck keeps both receivers and gets the strobe's sweep whole, twenty values a line
    lines = decks_seen["rx_dq"].splitlines()
    assert any(line.startswith("Xrx ") for line in lines) and any(line.startswith("Xrs ") for line in lines)
    sets = [line for line in lines if line.startswith("set rx_strobe_sweep")]
    assert len(sets) == 3
    assert " ".join(word for line in sets for word in line.split("(")[1].split() if word not in (")", "$rx_strobe_sweep")) == sweep


def test_strobe_sweep_missing_fails(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from lawdq import decks

    cells = tmp_path / "cells.sp"
    cells.write_text("\n".join((decks.ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("lawdq_rx_dq", "lawdq_rx_dqs")))
    monkeypatch.setattr(blocks.ngspice, "run", lambda corner, name, body: "dqs_delay_rise_ps = 29\n")
    with pytest.raises(blocks.ngspice.SimulationError, match="rx_strobe_sweep"):
        blocks.receivers(SimpleNamespace(netlist=cells))


def test_rx_bench_reference_load_is_the_lanes():
    def elements(text):
        start = text.index(".subckt lawdq_refload")
        body = text[start:text.index(".ends lawdq_refload", start)]
        return [line.split() for line in body.splitlines() if line.strip() and not line.startswith("*")]
    root = Path(__file__).parents[1]
    assert elements((root / "benches" / "rx.sp").read_text()) == elements((root / "spice" / "lawdq_refload.sp").read_text())


def strobe_wave(rise_ps, fall_ps, step=0.5e-12):
    """Pads toggling every UI from the first edge of the duty deck, and rx_dqs's output following
    each crossing by rise_ps or fall_ps with 15 ps edges."""
    stop = blocks.DUTY_SETTLE + len(blocks.DUTY_CODES) * blocks.DUTY_SPAN
    time = np.arange(0.0, stop + 0.2e-9, step)
    edges = np.arange(0.15e-9, stop, blocks.UI)
    padp = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, at in enumerate(edges):
        sign = 1.0 if index % 2 == 0 else -1.0
        padp += sign * 0.3 * np.clip((time - at) / 60e-12 + 0.5, 0.0, 1.0)
        delay = (rise_ps if sign > 0 else fall_ps) * 1e-12
        output += sign * 0.7 * np.clip((time - at - delay) / 15e-12 + 0.5, 0.0, 1.0)
    return time, padp, 0.3 - padp, output


def test_duty_delays_from_the_pads_crossing():
    time, padp, padn, output = strobe_wave(62.0, 57.5)
    starts = [blocks.DUTY_SETTLE + position * blocks.DUTY_SPAN for position in range(len(blocks.DUTY_CODES))]
    found = blocks.duty_delays(time, padp, padn, output, 0.7, starts)
    assert set(found) == {f"dqs_duty_{'m' if code < 0 else 'p'}{abs(code)}_ps" for code in blocks.DUTY_CODES}
    assert all(value == pytest.approx(4.5, abs=0.05) for value in found.values())
    assert blocks.duty_curve(found, "dqs_", 31).size == 63


def test_duty_delays_missing_edge_fails():
    time, padp, padn, output = strobe_wave(62.0, 57.5)
    starts = [blocks.DUTY_SETTLE + position * blocks.DUTY_SPAN for position in range(len(blocks.DUTY_CODES))]
    # one falling edge of the fourth code's window is lost, the others stay
    gap = (time > starts[3] + 0.42e-9) & (time < starts[3] + 0.63e-9)
    output[gap] = 0.7
    with pytest.raises(ValueError, match="code"):
        blocks.duty_delays(time, padp, padn, output, 0.7, starts)


def test_duty_of_a_stuck_output_is_one_ui():
    time, padp, padn, output = strobe_wave(62.0, 57.5)
    starts = [blocks.DUTY_SETTLE + position * blocks.DUTY_SPAN for position in range(len(blocks.DUTY_CODES))]
    # the output stays high through the second code's span and low through the last one's
    output[(time >= starts[1]) & (time < starts[2])] = 0.7
    output[time >= starts[-1]] = 0.0
    found = blocks.duty_delays(time, padp, padn, output, 0.7, starts)
    assert found["dqs_duty_m31_ps"] == pytest.approx(-100.0)
    assert found["dqs_duty_p31_ps"] == pytest.approx(100.0)
    assert found["dqs_duty_p0_ps"] == pytest.approx(4.5, abs=0.05)


def test_duty_delays_sign_follows_the_later_edge():
    starts = [blocks.DUTY_SETTLE + position * blocks.DUTY_SPAN for position in range(len(blocks.DUTY_CODES))]
    # falling later than rising reads negative, and twice the difference reads twice the duty
    time, padp, padn, output = strobe_wave(57.5, 62.0)
    assert blocks.duty_delays(time, padp, padn, output, 0.7, starts)["dqs_duty_p0_ps"] == pytest.approx(-4.5, abs=0.05)
    time, padp, padn, output = strobe_wave(66.5, 57.5)
    assert blocks.duty_delays(time, padp, padn, output, 0.7, starts)["dqs_duty_p0_ps"] == pytest.approx(9.0, abs=0.05)


def test_lane_saves_its_probes_and_the_path_run_its_own(tmp_path):
    from lawdq import decks

    cells = ["lawdq_rx_dq", "lawdq_rx_dqs", "lawdq_dqs_gate", "lawdq_gate_dummy", "lawdq_dly", "lawdq_qdly", "lawdq_sa",
             "lawdq_vmid", "lawdq_demux4", "lawdq_div4", "lawdq_clkbuf", "lawdq_dqbuf"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((decks.ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells))

    class Corner:
        vdd, params = 0.7, {"vddq": 0.5}

    Corner.netlist = netlist
    codes = {"vdd": 0.7, "vddq": 0.5, "bit": 32, "strobe": 32, "qdly": 32, "rx_trim": 0, "dqs_trim": 0,
             "tq": 0, "tqb": 0, "te": 0, "teb": 0, "loads": {"clock_n": 22, "clock_p": 8, "load_n": 144, "load_p": 64}}
    quiet = np.zeros(sum(decks.BITS), dtype=int)
    lane = decks.lane_deck(codes, [quiet, quiet, quiet], [0.0, 0.0, 0.0])[0].splitlines()
    control = lane[lane.index(".control"):]
    assert f"save {' '.join(decks.PROBES)}" in control
    assert control.index(f"save {' '.join(decks.PROBES)}") < control.index("run")
    path = blocks.path_deck(Corner(), codes["loads"])[0].splitlines()
    assert [line for line in path if line.lower().startswith(("save", ".save"))] == [
        f".save {' '.join(blocks.PATH_PROBES)}"]
