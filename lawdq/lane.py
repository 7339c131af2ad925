"""Bench lane: block runs and training on the model, then the transistor lane on the trained codes."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure, mismatch, netlist, ngspice, train
from .prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
UI = 100e-12
STROBE = 2 * UI
BITS = (128, 16)
SEEDS = (0x7F, 0x35)

# read timing (s): static low, two preamble cycles, the burst, two postamble cycles, tri-state
FIRST_PREAMBLE = 3.4e-9
GAP_STATIC = 3.2e-9
TRISTATE = 0.6e-9

# the last strobe edge reaches clk_e 0.33 to 0.42 ns after its burst, inside a 1.2 ns tail
LAST_EDGE = 0.8e-9
TAIL = 1.2e-9
EDGE = 30e-12

# retimer write side: word j on write edge j + WR_FIRST, read with this much settled around it
WR_FIRST = 2
WORD_SETUP = 40e-12
WORD_HOLD = 40e-12
CLOSE_AFTER_EDGE = 2e-12


def bursts(lengths=BITS):
    """Start of each burst's first preamble edge and of its data."""
    found, start = [], FIRST_PREAMBLE
    for length in lengths:
        data = start + 2 * STROBE
        end = data + length * UI + 2 * STROBE
        found.append({"preamble": start, "data": data, "bits": length, "end": end})
        start = end + TRISTATE + GAP_STATIC
    return found


def pwl(times, levels):
    """PWL text of a level list that switches at the given times with linear edges."""
    points = [(0.0, levels[0])]
    for at, level in zip(times, levels[1:]):
        if level != points[-1][1]:
            points += [(at - EDGE / 2, points[-1][1]), (at + EDGE / 2, level)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


def data_wave(stream, skew, high, lengths=BITS):
    """The DRAM's data drive: low in the preambles and postambles, bits in the bursts."""
    times, levels, used = [], [0.0], 0
    for burst in bursts(lengths):
        for index in range(burst["bits"]):
            times.append(burst["data"] + index * UI + skew)
            levels.append(high * stream[used])
            used += 1
        times.append(burst["data"] + burst["bits"] * UI + skew)
        levels.append(0.0)
    return pwl(times, levels)


def strobe_wave(high, inverted, lengths=BITS):
    """RDQS_t (or _c): static low, then toggling from the first preamble edge to the last postamble edge."""
    times, levels = [], [high if inverted else 0.0]
    for burst in bursts(lengths):
        cycles = 2 + burst["bits"] // 2 + 2
        for edge in range(2 * cycles):
            times.append(burst["preamble"] + edge * UI)
            rising = edge % 2 == 0
            levels.append(high * (rising != inverted))
    return pwl(times, levels)


def enable_wave(vdd, lengths=BITS):
    """Driver enable: on from the start of each static-low time to the tri-state."""
    times, levels = [], [vdd]
    for index, burst in enumerate(bursts(lengths)):
        if index:
            times.append(burst["preamble"] - GAP_STATIC)
            levels.append(vdd)
        times.append(burst["end"])
        levels.append(0.0)
    return pwl(times, levels)


def gate_wave(vdd, lengths=BITS):
    """gate_en from the logic, high within each static-low time and dropped after each burst."""
    times, levels = [], [0.0]
    for burst in bursts(lengths):
        times += [burst["preamble"] - 1.2e-9, burst["end"] + 0.4e-9]
        levels += [vdd, 0.0]
    return pwl(times, levels)


def burst_length_wave(bit, vdd, lengths=BITS):
    """Inverted bl[bit] for a kit inverter: the gate control sets bl = BL/8 - 1 before each gate opening."""
    times, levels = [], []
    for burst in bursts(lengths):
        value = ((burst["bits"] // 8 - 1) >> bit) & 1
        times.append(burst["preamble"] - 2.0e-9)
        levels.append(0.0 if value else vdd)
    return pwl(times[1:], levels)


def logic_inputs(names, bits, vdd):
    """Static logic inputs through kit inverters, so they arrive as the logic would drive them."""
    lines = []
    for name, bit in zip(names, bits):
        lines += [f"V{name} {name}_n 0 {0.0 if bit else vdd}", f"X{name} vss vbench {name}_n {name} INVx1_ASAP7_75t_R"]
    return lines


def code_bits(code, width):
    return [(code >> index) & 1 for index in range(width)]


def magnitude_bits(trim, width):
    """Sign-magnitude: low bits magnitude, top bit sign."""
    return code_bits(abs(trim), width - 1) + [int(trim < 0)]


def dvt_parameters(prefix, shifts, level):
    """Subcircuit parameters that carry a mismatch draw's ΔVt (V) to one block's devices.

    ngspice takes an instance parameter that its subcircuit lacks without a word, so every name
    is checked against the level cell's own list, and the cell must hand it on to the device.
    """
    text = (ROOT / "spice" / f"{level}.sp").read_text().split(".ends")[0]
    declared = set(re.findall(r"(?m)\b(\w+)=0\b", text))
    found = []
    for device, value in sorted(shifts.items()):
        name = f"{prefix}_{device.removeprefix('dvt_')}"
        if name not in declared:
            raise ValueError(f"{level} has no parameter {name} for the mismatch draw")
        if f"{device}={{{name}}}" not in text:
            raise ValueError(f"{level} does not hand {name} on to {device}")
        found.append(f"{name}={value:.6g}")
    return " ".join(found)


def lane_deck(codes, streams, skews, lengths=BITS, draw=None):
    """The lane at one corner: drivers, channel, pads, the strobe slice, the bit slice and seven dummy bits.

    streams and skews are the lower neighbour's, the victim's and the upper neighbour's; draw maps
    rx_dq, sa_q, sa_qb, sa_e, sa_eb, and on the strobe slice rx_dqs, dqs_gate, dly, dlyb, clkbuf,
    clkbufb and qdly, to the ΔVt of their devices.
    """
    draw = draw or {}
    stop = bursts(lengths)[-1]["end"] + TAIL
    lines = [
        f".include {ROOT}/channel/lawdq_channel.sp",
        *(f".include {ROOT}/spice/{level}.sp" for level in ("lawdq_bit", "lawdq_strobe", "lawdq_bitload")),
        "* supplies: the bit slice, the strobe slice, the shared reference, dummy bits, bench logic",
        "Vbit vdd_bit 0 {vdd}", "Vstrobe vdd_strobe 0 {vdd}", "Vreference vdd_reference 0 {vdd}",
        "Vdummy vdd_dummy 0 {vdd}", "Vbench vbench 0 {vdd}", "Vground vss 0 0",
        "",
        "* bench DRAM drivers: 40 ohm when enabled, tri-state between bursts",
        ".model driver sw vt={vdd/2} vh=0.05 ron=40 roff=1e9",
        f"Venable drive_en 0 PWL({enable_wave(codes['vdd'], lengths)})",
    ]
    high = codes["vddq"]
    sources = {str(line): data_wave(stream, skew, high, lengths) for line, (stream, skew) in enumerate(zip(streams, skews))}
    sources |= {"t": strobe_wave(high, False, lengths), "c": strobe_wave(high, True, lengths)}
    for name, wave in sources.items():
        lines += [f"Vdrive{name} source{name} 0 PWL({wave})",
                  f"Sdrive{name} source{name} dram{name} drive_en 0 driver",
                  f"Cdram{name} dram{name} 0 200f"]
    lines += [
        "",
        "* channel and receiver pads; ODT is the IP's own resistor",
        "Xdata dram0 dram1 dram2 pad0 pad1 pad2 0 lawdq_ch3",
        "Xstrobe_t dramt padp 0 lawdq_ch1",
        "Xstrobe_c dramc padn 0 lawdq_ch1",
    ]
    for pad in ("pad0", "pad1", "pad2", "padp", "padn"):
        lines += [f"Cpad_{pad} {pad} 0 200f", f"Rodt_{pad} {pad} 0 {{60*rscale}}"]
    lines += ["Vvref vref_source 0 {vref}", "Rvref vref_source vref 200", ""]

    vdd = codes["vdd"]
    lines += ["* logic inputs through kit inverters"]
    lines += logic_inputs(["en"], [1], vdd)
    lines += logic_inputs([f"rt{i}" for i in range(6)], magnitude_bits(codes["rx_trim"], 6), vdd)
    lines += logic_inputs([f"st{i}" for i in range(6)], magnitude_bits(codes["dqs_trim"], 6), vdd)
    lines += logic_inputs([f"c{i}" for i in range(6)], code_bits(codes["bit"], 6), vdd)
    lines += logic_inputs([f"sc{i}" for i in range(6)], code_bits(codes["strobe"], 6), vdd)
    lines += logic_inputs([f"qc{i}" for i in range(6)], code_bits(codes["qdly"], 6), vdd)
    for index in range(4):
        lines += [f"Vbl{index} bl{index}_n 0 PWL({burst_length_wave(index, vdd, lengths)})",
                  f"Xbl{index} vss vbench bl{index}_n bl{index} INVx1_ASAP7_75t_R"]
    lines += logic_inputs(["cal"], [0], vdd)
    for sampler in ("tq", "tqb", "te", "teb"):
        lines += logic_inputs([f"{sampler}{i}" for i in range(5)], magnitude_bits(codes[sampler], 5), vdd)
    lines += [f"Vgate_en gate_en 0 PWL({gate_wave(vdd, lengths)})",
              "Xgate_n vss vbench gate_en gate_en_n INVx1_ASAP7_75t_R",
              "Xgate vss vbench gate_en_n gate INVx1_ASAP7_75t_R",
              "Xrst vss vbench gate_en rst INVx1_ASAP7_75t_R", ""]
    bit_draw = " ".join(dvt_parameters(prefix, draw[block], "lawdq_bit") for prefix, block in
                        (("rx", "rx_dq"), ("q", "sa_q"), ("qb", "sa_qb"), ("e", "sa_e"), ("eb", "sa_eb"))
                        if block in draw)
    strobe_draw = " ".join(dvt_parameters(prefix, draw[block], "lawdq_strobe") for prefix, block in
                           (("dqs", "rx_dqs"), ("gate", "dqs_gate"), ("dly", "dly"), ("dlyb", "dlyb"),
                            ("buf", "clkbuf"), ("bufb", "clkbufb"), ("qdly", "qdly")) if block in draw)
    lines += [
        "* the IP",
        "Xvmid vmid vdd_reference vss lawdq_vmid",
        "Xstrobe padp padn en st0 st1 st2 st3 st4 st5 gate bl0 bl1 bl2 bl3 sc0 sc1 sc2 sc3 sc4 sc5"
        " qc0 qc1 qc2 qc3 qc4 qc5 rst clk_e clk_eb clk_q clk_qb clk_d2 clk_d4 vdd_strobe vss lawdq_strobe",
        "Xbit pad1 vref en rt0 rt1 rt2 rt3 rt4 rt5 c0 c1 c2 c3 c4 c5 cal"
        " tq0 tq1 tq2 tq3 tq4 tqb0 tqb1 tqb2 tqb3 tqb4 te0 te1 te2 te3 te4 teb0 teb1 teb2 teb3 teb4"
        " clk_q clk_qb clk_e clk_eb rst vmid " + " ".join(OUTPUTS) + " dq_d dq_db vdd_bit vss lawdq_bit",
    ]
    lines[-2] += (" " + strobe_draw) if strobe_draw else ""
    lines[-1] += " load_n={load_n} load_p={load_p}".format(**codes["loads"]) + ((" " + bit_draw) if bit_draw else "")
    lines += [f"Xdummy{index} clk_q clk_qb clk_e clk_eb vdd_dummy vss lawdq_bitload"
              " clock_n={clock_n} clock_p={clock_p}".format(**codes["loads"]) for index in range(1, 8)]
    lines += ["", "* the retimer's inputs, and its write clock from clk_d4"]
    lines += [f"Xload_{name} vss vbench {name} load_{name} INVx1_ASAP7_75t_R" for name in OUTPUTS]
    lines += ["Xclk_wr vss vbench clk_d4 clk_wr INVx1_ASAP7_75t_R"]
    lines += [
        "",
        "* At -40 C the off devices leave stacked and dynamic nodes with almost no conductance, and",
        "* Newton then takes about four times the iterations. At ff_cold the kit inverters' extracted",
        "* nodes, behind resistors of 0.03 to 15 ohm and with no capacitance of their own, stop the",
        "* run with 'timestep too small'. 100 Gohm and 0.01 fF on every node cure both; they add",
        "* about 1 % to the path delays.",
        ".options klu rshunt=1e11 cshunt=1e-17",
        f".tran 1p {stop * 1e9:.3f}n 0 5p uic",
        ".control",
        "set wr_singlescale", "set wr_vecnames",
        "run",
        "wrdata lane.txt " + " ".join(PROBES),
        ".endc",
    ]
    return "\n".join(lines), stop


OUTPUTS = [f"{group}{index}" for group in ("q", "qb", "e", "eb") for index in range(4)]


# block runs at the corner, each in its own folder

def bench_body(name):
    """A bench deck of benches/ without its title line and .end, for a block run of our own."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def delay_table(corner):
    """Delay against code of lawdq_dly from the dly bench's table file: the mean of both edges,
    the rising and the falling delays."""
    ngspice.run(corner, "dly", bench_body("dly"))
    found = {}
    for line in (corner.folder / "dly" / "dly_table.txt").read_text().splitlines():
        match = re.match(r"dly_code_(\d+)(_rise|_fall|)_ps = (\S+)", line)
        if match:
            found[int(match[1]), match[2]] = float(match[3])
    tables = []
    for edge in ("", "_rise", "_fall"):
        if sorted(code for code, kind in found if kind == edge) != list(range(64)):
            raise ngspice.SimulationError(f"the dly block run wrote an incomplete table dly_code_*{edge}_ps")
        tables.append(np.array([found[code, edge] for code in range(64)]))
    return tuple(tables)


def quadrature_code(corner):
    found = ngspice.values(ngspice.run(corner, "qdly", bench_body("qdly")))
    if "lock_code" not in found:
        raise ngspice.SimulationError("the qdly block run found no lock code")
    return int(found["lock_code"]), found.get("delay_ps", float("nan"))


def channel_pulses(corner, step=0.5e-12, length=3e-9):
    """Victim, crosstalk and strobe pulse responses at the pads, from the driver's launch."""
    launch = 100e-12
    pulse = pwl([launch, launch + UI], [0.0, corner.params["vddq"], 0.0])
    lines = [
        f".include {ROOT}/channel/lawdq_channel.sp",
        "Vpulse pulse 0 PWL(" + pulse + ")", "Vquiet quiet 0 0",
        "Rdrive_a1 pulse dram_a1 40", "Rdrive_a0 quiet dram_a0 40", "Rdrive_a2 quiet dram_a2 40",
        "Rdrive_b1 quiet dram_b1 40", "Rdrive_b0 pulse dram_b0 40", "Rdrive_b2 quiet dram_b2 40",
        "Rdrive_s pulse dram_s 40",
        "Xvictim dram_a0 dram_a1 dram_a2 pad_a0 pad_a1 pad_a2 0 lawdq_ch3",
        "Xneighbour dram_b0 dram_b1 dram_b2 pad_b0 pad_b1 pad_b2 0 lawdq_ch3",
        "Xstrobe dram_s pad_s 0 lawdq_ch1",
    ]
    for node in ("a0", "a1", "a2", "b0", "b1", "b2", "s"):
        lines += [f"Cdram_{node} dram_{node} 0 200f", f"Cpad_{node} pad_{node} 0 200f", f"Rodt_{node} pad_{node} 0 60"]
    lines += [f".tran {step * 1e12:g}p {(launch + length) * 1e9:g}n 0 {step * 1e12:g}p", ".control",
              "set wr_singlescale", "set wr_vecnames", "run",
              "linearize v(pad_a1) v(pad_b1) v(pad_s)",
              "wrdata pulses.txt v(pad_a1) v(pad_b1) v(pad_s)", ".endc"]
    ngspice.run(corner, "pulses", "\n".join(lines))
    wave = measure.read_wrdata(corner.folder / "pulses" / "pulses.txt", ["v(pad_a1)", "v(pad_b1)", "v(pad_s)"])
    grid = launch + np.arange(0, length, step)
    sample = {name: np.interp(grid, wave["time"], wave[name]) for name in ("v(pad_a1)", "v(pad_b1)", "v(pad_s)")}
    return sample["v(pad_a1)"], sample["v(pad_b1)"], sample["v(pad_s)"], step * 1e12


def burst_edges(wave, vdd, lengths=BITS):
    """clk_e's edges of each burst, from its first preamble edge on, two for every strobe cycle."""
    windows = [(burst["preamble"], burst["end"] + LAST_EDGE, 2 * (4 + burst["bits"] // 2)) for burst in bursts(lengths)]
    return measure.edges_in(wave["time"], wave["v(clk_e)"], vdd / 2, windows)


def gate_windows(wave, vdd, lengths=BITS):
    """When the gate opened and closed for each burst, from the gate signal of the logic."""
    rises, _ = measure.crossings(wave["time"], wave["v(gate)"], vdd / 2, +1)
    falls, _ = measure.crossings(wave["time"], wave["v(gate)"], vdd / 2, -1)
    if rises.size != len(lengths) or falls.size != len(lengths) or np.any(falls <= rises):
        raise ValueError(f"the gate opened {rises.size} and closed {falls.size} times for {len(lengths)} bursts")
    return list(zip(rises, falls))


def demux_words(wave, vdd, lengths=BITS):
    """Every write-clock edge in the open gate and the gate's close, each with the four phases' words.

    Returns one list a burst of (time, open, words, held), words and held keyed by phase, as the
    retimer sees them: at each rising edge of clk_wr while the gate is open, and at its close.
    """
    time = wave["time"]
    edges, _ = measure.crossings(time, wave["v(clk_wr)"], vdd / 2, +1)
    found = []
    for opened, closed in gate_windows(wave, vdd, lengths):
        instants = [float(at) for at in edges if opened < at < closed]
        # The divider's reset at the close gives one more clk_wr edge, within a picosecond of
        # the gate's fall, so the close is read just after it to keep the rows in order.
        instants.append(max(float(closed), instants[-1] + CLOSE_AFTER_EDGE if instants else float(closed)))
        rows = [{"time": at, "open": index < len(instants) - 1, "words": {}, "held": {}}
                for index, at in enumerate(instants)]
        for phase in PHASES:
            outputs = [wave[f"v({phase}{index})"] for index in range(4)]
            words, held = measure.held_words(time, outputs, vdd / 2, instants, WORD_SETUP, WORD_HOLD)
            for row, word, steady in zip(rows, words, held):
                row["words"][phase], row["held"][phase] = int(word), bool(steady)
        found.append(rows)
    return found


def replay_file(path, frames):
    """The replay bench's input: one line a write edge (gate open) or gate close, words in hex."""
    lines = ["# demux words of the lane bit: time_ps, gate_open, d_even, d_odd, e_rise, e_fall"]
    for rows in frames:
        for row in rows:
            words = " ".join(f"{row['words'][phase]:x}" for phase in PHASES)
            lines.append(f"{round(row['time'] * 1e12)} {int(row['open'])} {words}")
    path.write_text("\n".join(lines) + "\n")


def replay(folder, words, seeds, lengths=BITS):
    """Bits and errors of the lane bit through the retimer and the seeded PRBS7 checker RTL."""
    rtl = ROOT / "rtl"
    sources = [str(rtl / f"{name}.sv") for name in
               ("lawdq_pkg", "lawdq_sync", "lawdq_retimer", "lawdq_prbs7_chk")] + [str(rtl / "tb" / "lawdq_replay_tb.sv")]
    image = folder / "replay.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "lawdq_replay_tb", "-o", str(image), *sources],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"the replay bench did not compile: {(done.stdout + done.stderr).strip()[:400]}")
    plusargs = [f"+words={words}", f"+seed={seeds[0]:x}"]
    plusargs += [f"+seed{index}={seed:x}" for index, seed in enumerate(seeds) if index]
    plusargs += [f"+bl{index}={length}" for index, length in enumerate(lengths)]
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "replay.log").write_text(log)
    found = ngspice.values(log)
    if done.returncode or not {"bits", "errors", "words"} <= set(found):
        raise RuntimeError(f"the replay bench gave no verdict: {log.strip()[-400:]}")
    return {name: int(found[name]) for name in ("bits", "errors", "words")}


def framed_bits(rows, bits):
    """The burst's data and edge bits at the retimer's fixed alignment, and its unsettled words."""
    edges = [row for row in rows if row["open"]]
    chosen = [rows[-1] if index is None else edges[index]
              for index in measure.word_edges(len(edges), bits // 8, WR_FIRST)]
    even, odd, rise, fall = ([row["words"][phase] for row in chosen] for phase in PHASES)
    unsettled = sum(not all(row["held"].values()) for row in chosen)
    return measure.interleave(even, odd), measure.interleave(rise, fall), unsettled


def burst_offsets(wave, edges, data, vdd):
    """Every dq_d crossing of a burst's data transitions, timed against the nearest sampling edge
    (rising clk_e or rising clk_eb) in ps.

    A transition without its crossing fails, because the eye would then leave it out.
    """
    first_bit = edges[4]
    _, found = measure.sampling_eye(wave["time"], wave["v(dq_d)"], wave["v(dq_db)"],
                                    [wave["v(clk_e)"], wave["v(clk_eb)"]], vdd / 2, UI,
                                    first_bit + UI / 2, first_bit + (len(data) - 0.5) * UI)
    expected = int(np.count_nonzero(np.diff(data)))
    if found.size != expected:
        raise ValueError(f"{found.size} dq_d crossings for {expected} transitions of the burst")
    return found


# the receiver supply of one bit: its own slice, and an eighth of the strobe slice and the
# byte's shared reference
SHARES = (("i(vbit)", 1.0), ("i(vstrobe)", 1 / 8), ("i(vreference)", 1 / 8))


def burst_energy(wave, edges, vdd):
    """Receiver-supply energy of one bit over a burst (pJ), from its first preamble edge to its last edge."""
    return sum(share * measure.energy_pj_per_bit(wave["time"], -wave[probe], vdd, edges[0], edges[-1], 1)
               for probe, share in SHARES)


def bit_errors(checked, unsettled, lengths=BITS):
    """The lane's bit errors: the checker's, every bit of a data word read while it moved, and every
    bit sent that never left the retimer."""
    missing = sum(lengths) - checked["bits"]
    if missing < 0:
        raise ValueError(f"the checker read {checked['bits']} bits of {sum(lengths)} sent")
    return {"errors": checked["errors"] + 4 * unsettled + missing, "bits": checked["bits"] + missing,
            "missing_bits": missing}


def analyse(wave, sent, vdd, folder, seeds, lengths=BITS):
    """Errors, eye, energy and early/late counts of the lane's compared bits."""
    frames = demux_words(wave, vdd, lengths)
    words = folder / "replay_words.txt"
    replay_file(words, frames)
    checked = replay(folder, words, seeds, lengths)

    clocks = burst_edges(wave, vdd, lengths)
    early = late = transitions = unsettled = 0
    offsets, energy, used = [], 0.0, 0
    for burst, edges, rows in zip(bursts(lengths), clocks, frames):
        count = burst["bits"]
        data = np.asarray(sent[used:used + count], dtype=np.int8)
        used += count

        # early and late from the words at the fixed alignment, as the edge counter takes them
        bits, samples, loose = framed_bits(rows, count)
        unsettled += loose
        counted = measure.early_late(bits, samples)
        early, late, transitions = early + counted["early"], late + counted["late"], transitions + counted["transitions"]

        offsets += list(burst_offsets(wave, edges, data, vdd))
        energy += burst_energy(wave, edges, vdd)
    offsets = np.array(offsets)
    counted = bit_errors(checked, unsettled, lengths)
    return counted | {"words": checked["words"],
            "unsettled_words": unsettled, "eye_ps": UI * 1e12 - float(np.ptp(offsets)),
            "offset_ps": float(np.mean(offsets)), "energy_pj": energy / sum(lengths),
            "early": early, "late": late, "transitions": transitions}


def fanout_loads(corner):
    """Gate fins that a byte hangs on each sampler clock, for the dummy bits and the DQ path's buffer copy."""
    text = corner.netlist.read_text()
    sampler = netlist.gate_fins(text, "lawdq_sa", "clk")
    demux = netlist.gate_fins(text, "lawdq_demux4", "clk")
    clock = {side: sampler[side] + demux[side] for side in "np"}
    if not clock["n"] or not clock["p"]:
        raise ngspice.SimulationError("no gate load found on the sampler and demux clocks")
    # clk_e carries eight bits' clocks; dq_d carries four sampler inputs, about one pair gate each
    return {"clock_n": int(clock["n"]), "clock_p": int(clock["p"]),
            "load_n": int(max(8 * clock["n"] - 4 * 8, 1)), "load_p": int(8 * clock["p"])}


def lane_bit(parameters, draw):
    """The bit with the largest skew in a draw, and the skews of every bit (ps)."""
    skews = np.array(blocks.read_parameters(parameters)["draw_skew_ps"][draw], dtype=float)
    return int(np.argmax(skews)), skews


def stimulus(skews, bit):
    """The lane bit between its two neighbours, each with its own PRBS, and their skews in s; the
    second burst starts from another PRBS7 state."""
    streams = [prbs(9, sum(BITS), 0x1FF), np.concatenate([prbs(7, BITS[0], SEEDS[0]), prbs(7, BITS[1], SEEDS[1])]),
               prbs(11, sum(BITS), 0x5A5)]
    around = [skews[bit - 1] if bit > 0 else 0.0, skews[bit], skews[bit + 1] if bit < len(skews) - 1 else 0.0]
    return streams, [skew * 1e-12 for skew in around]


def main():
    corner = ngspice.Corner()
    started = os.times()

    # training on the model with this corner's block runs, then the worst draw's codes
    parameters, results = train.front(corner)
    if not train.report(results):
        raise RuntimeError("training failed on the model, so the lane has no codes to run")
    chosen = train.worst(results)
    bit, skews = lane_bit(parameters, chosen["draw"])
    codes = train.codes(chosen, bit) | {"vdd": corner.vdd, "vddq": corner.params["vddq"],
                                        "loads": fanout_loads(corner)}
    devices = mismatch.matched_devices(corner.netlist.read_text())
    draw = mismatch.lane_draw(devices, corner.seed, chosen["draw"], bit)

    streams, around = stimulus(skews, bit)
    deck, stop = lane_deck(codes, streams, around, draw=draw)
    ngspice.run(corner, "lane", deck)
    wave = measure.read_wrdata(corner.folder / "lane" / "lane.txt", PROBES)
    found = analyse(wave, streams[1], corner.vdd, corner.folder / "lane", SEEDS)

    model_eye = chosen["figures"].get("eye_ps")
    if model_eye is None or int(chosen["figures"].get("eye_bit", -1)) != bit:
        raise RuntimeError("the model printed no eye for the lane bit")
    record = {"corner": corner.name, "draw": chosen["draw"], "lane_bit": bit, "skews_ps": list(map(float, skews)),
              "codes": {key: value for key, value in codes.items() if key != "loads"}, "figures": found,
              "model_eye_ps": model_eye, "training_table": chosen["table"]}
    (corner.folder / "lane.json").write_text(json.dumps(record, indent=1, default=float))

    spent = os.times()
    figures = {
        "errors": found["errors"], "bits": found["bits"], "missing_bits": found["missing_bits"],
        "words": found["words"],
        "unsettled_words": found["unsettled_words"], "eye_ps": found["eye_ps"],
        "model_eye_ps": model_eye, "eye_error_pct": 100 * abs(model_eye - found["eye_ps"]) / found["eye_ps"],
        "energy_pj": found["energy_pj"], "dq_clk_offset_ps": found["offset_ps"],
        "early": found["early"], "late": found["late"], "transitions": found["transitions"],
        "edge_imbalance": measure.imbalance(found["early"], found["late"], found["transitions"]),
        "lane_draw": chosen["draw"], "lane_bit": bit, "lane_skew_ps": float(skews[bit]),
        "bit_code": codes["bit"], "strobe_code": codes["strobe"], "qdly_code": codes["qdly"],
        "rx_trim": codes["rx_trim"], "dqs_trim": codes["dqs_trim"],
        "cpu_s": sum(spent[:4]) - sum(started[:4]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


PHASES = ("q", "qb", "e", "eb")
PROBES = ["v(pad1)", "v(dq_d)", "v(dq_db)", "v(clk_e)", "v(clk_eb)", "v(clk_q)", "v(clk_wr)", "v(gate)",
          *(f"v({name})" for name in OUTPUTS), "i(vbit)", "i(vstrobe)", "i(vreference)"]


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, train.TrainingError, ValueError, RuntimeError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
