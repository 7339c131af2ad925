"""Bench lane: block runs, the first training on the behavioural model, then the transistor lane."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist, ngspice
from .prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
UI = 100e-12
STROBE = 2 * UI
BITS = (128, 16)
MID = 32

# read timing (s): static low, two preamble cycles, the burst, two postamble cycles, tri-state
FIRST_PREAMBLE = 3.4e-9
GAP_STATIC = 3.2e-9
TRISTATE = 0.6e-9

# the last strobe edge reaches clk_e 0.33 to 0.42 ns after its burst, and each burst's final
# word is read 0.5 ns after that edge, inside a 1.2 ns tail after the last burst
LAST_EDGE = 0.8e-9
FINAL_READ = 0.5e-9
TAIL = 1.2e-9
EDGE = 30e-12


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


def lane_deck(codes, streams, skews, lengths=BITS):
    """The lane at one corner: drivers, channel, pads, the strobe slice, the bit slice and seven dummy bits.

    streams and skews are the lower neighbour's, the victim's and the upper neighbour's.
    """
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
    lines += [
        "* the IP",
        "Xvmid vmid vdd_reference vss lawdq_vmid",
        "Xstrobe padp padn en st0 st1 st2 st3 st4 st5 gate bl0 bl1 bl2 bl3 sc0 sc1 sc2 sc3 sc4 sc5"
        " qc0 qc1 qc2 qc3 qc4 qc5 rst clk_e clk_eb clk_q clk_qb clk_d2 clk_d4 vdd_strobe vss lawdq_strobe",
        "Xbit pad1 vref en rt0 rt1 rt2 rt3 rt4 rt5 c0 c1 c2 c3 c4 c5 cal"
        " tq0 tq1 tq2 tq3 tq4 tqb0 tqb1 tqb2 tqb3 tqb4 te0 te1 te2 te3 te4 teb0 teb1 teb2 teb3 teb4"
        " clk_q clk_qb clk_e clk_eb clk_d2 clk_d4 vmid " + " ".join(OUTPUTS) + " dq_d vdd_bit vss lawdq_bit",
    ]
    lines[-1] += " load_n={load_n} load_p={load_p}".format(**codes["loads"])
    lines += [f"Xdummy{index} clk_q clk_qb clk_e clk_eb clk_d2 clk_d4 vmid vdd_dummy vss lawdq_bitload"
              " clock_n={clock_n} clock_p={clock_p}".format(**codes["loads"]) for index in range(1, 8)]
    lines += ["", "* the retimer's inputs"]
    lines += [f"Xload_{name} vss vbench {name} load_{name} INVx1_ASAP7_75t_R" for name in OUTPUTS]
    probes = ["v(pad1)", "v(dq_d)", "v(vmid)", "v(clk_e)", "v(clk_eb)", "v(clk_q)", "v(clk_d4)",
              *(f"v({name})" for name in OUTPUTS), "i(Vbit)", "i(Vstrobe)", "i(Vreference)"]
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
        "wrdata lane.txt " + " ".join(probes),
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
    """Delay against code of lawdq_dly, from the dly bench's table file."""
    ngspice.run(corner, "dly", bench_body("dly"))
    found = {}
    for line in (corner.folder / "dly" / "dly_table.txt").read_text().splitlines():
        match = re.match(r"dly_code_(\d+)_ps = (\S+)", line)
        if match:
            found[int(match[1])] = float(match[2])
    if sorted(found) != list(range(64)):
        raise ngspice.SimulationError(f"the dly block run wrote {len(found)} of 64 table entries")
    return np.array([found[code] for code in range(64)])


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


def train(table, pulses, fanout):
    """The first training by count imbalance, on the behavioural byte with this corner's blocks."""
    from . import behav
    victim, xtalk, strobe, step = pulses
    channel = behav.Channel(pulse=victim, xtalk=xtalk, dt=step, strobe_pulse=strobe)
    paths = behav.Paths(table=table, rx_delay=0.0, fanout=fanout)
    skews = behav.draw_skews(seed=1)
    byte = behav.Byte(channel, paths, skews)
    return behav.train(byte), skews


def received(wave, group, start, stop):
    """A demux's bits, q0 to q3 of each word, taken on every falling edge of clk_d4 and once after the burst.

    A word stands from about 150 ps after clk_d4 rises until about 200 ps after it falls, for
    every sampler phase, so the retimer takes it on the falling edge.
    """
    clock, _ = measure.crossings(wave["time"], wave["v(clk_d4)"], wave["v(clk_d4)"].max() / 2, -1)
    instants = [at for at in clock if start < at < stop] + [stop]
    outputs = [wave[f"v({group}{index})"] for index in range(4)]
    return measure.word_bits(wave["time"], outputs, wave["v(clk_e)"].max() / 2, instants)


def burst_edges(wave, vdd, lengths=BITS):
    """clk_e's edges of each burst, from its first preamble edge on, two for every strobe cycle."""
    windows = [(burst["preamble"], burst["end"] + LAST_EDGE, 2 * (4 + burst["bits"] // 2)) for burst in bursts(lengths)]
    return measure.edges_in(wave["time"], wave["v(clk_e)"], vdd / 2, windows)


def analyse(wave, sent, vdd, lengths=BITS):
    """Errors, eye, energy and early/late counts of the lane's compared bits."""
    clocks = burst_edges(wave, vdd, lengths)
    errors = bits = 0
    early = late = transitions = 0
    steady_misses = 0
    offsets, energy = [], 0.0
    used = 0
    for burst, edges in zip(bursts(lengths), clocks):
        count = burst["bits"]
        data = np.asarray(sent[used:used + count], dtype=np.int8)
        used += count
        start, stop = burst["preamble"], edges[-1] + FINAL_READ

        # bits through both data samplers, even bits at clk_q and odd at clk_qb
        for group, part in (("q", data[0::2]), ("qb", data[1::2])):
            wrong, compared, _ = measure.locate(part, received(wave, group, start, stop))
            errors += wrong
            bits += compared

        # edge samples at the start of each bit
        samples = np.zeros(count, dtype=np.int8)
        for group, first in (("e", 0), ("eb", 1)):
            placed, agreed, steady = measure.place_edge_samples(data, received(wave, group, start, stop), first)
            samples[first::2] = placed
            steady_misses += steady - agreed
        samples[0] = data[0]
        counted = measure.early_late(data, samples)
        early, late, transitions = early + counted["early"], late + counted["late"], transitions + counted["transitions"]

        # eye over the burst's data transitions, each timed against the nearest clk_e edge
        first_bit = edges[4]
        _, found = measure.eye_width(wave["time"], wave["v(dq_d)"], wave["v(vmid)"], wave["time"], wave["v(clk_e)"],
                                     vdd / 2, UI * 1.0, first_bit + UI / 2, first_bit + (count - 0.5) * UI)
        offsets += list(found)

        # receiver supply over the data: the bit slice and an eighth of the strobe slice and the shared reference
        for probe, share in (("i(vbit)", 1.0), ("i(vstrobe)", 1 / 8), ("i(vreference)", 1 / 8)):
            energy += share * count * measure.energy_pj_per_bit(wave["time"], -wave[probe], vdd, first_bit,
                                                                 first_bit + count * UI, count)
    offsets = np.array(offsets)
    return {"errors": errors, "bits": bits, "eye_ps": UI * 1e12 - float(np.ptp(offsets)),
            "offset_ps": float(np.mean(offsets)), "energy_pj": energy / sum(lengths),
            "early": early, "late": late, "transitions": transitions, "edge_steady_misses": steady_misses}


def path_offset(corner, codes):
    """clk_e's lag behind dq_d at equal codes, from the lane with a clock pattern on the victim (R3)."""
    pattern = np.arange(16) % 2 == 0
    quiet = np.zeros(16, dtype=int)
    deck, stop = lane_deck(codes | {"bit": MID, "strobe": MID}, [quiet, pattern.astype(int), quiet], [0.0, 0.0, 0.0], (16,))
    ngspice.run(corner, "path", deck)
    wave = measure.read_wrdata(corner.folder / "path" / "lane.txt", PROBES)
    burst = bursts((16,))[0]
    _, offsets = measure.eye_width(wave["time"], wave["v(dq_d)"], wave["v(vmid)"], wave["time"], wave["v(clk_e)"],
                                   corner.vdd / 2, UI, burst["data"] + UI, burst["data"] + 15 * UI)
    return -float(np.mean(offsets))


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


def main():
    corner = ngspice.Corner()
    started = os.times()
    table = delay_table(corner)
    quadrature, quadrature_ps = quadrature_code(corner)
    codes = {"vdd": corner.vdd, "vddq": corner.params["vddq"], "qdly": quadrature,
             "rx_trim": 0, "dqs_trim": 0, "tq": 0, "tqb": 0, "te": 0, "teb": 0, "loads": fanout_loads(corner)}
    pulses = channel_pulses(corner)
    fanout = path_offset(corner, codes)
    training, skews = train(table, pulses, fanout)
    lane_bit = int(np.argmax(skews))
    codes |= {"bit": int(training.codes[lane_bit]), "strobe": int(training.strobe_code)}

    # the lane bit between its two neighbours, each with its own PRBS
    streams = [prbs(9, sum(BITS), 0x1FF), prbs(7, sum(BITS), 0x7F), prbs(11, sum(BITS), 0x5A5)]
    around = [skews[lane_bit - 1] if lane_bit > 0 else 0.0, skews[lane_bit],
              skews[lane_bit + 1] if lane_bit < len(skews) - 1 else 0.0]
    deck, stop = lane_deck(codes, streams, [skew * 1e-12 for skew in around])
    ngspice.run(corner, "lane", deck)
    wave = measure.read_wrdata(corner.folder / "lane" / "lane.txt", PROBES)
    found = analyse(wave, streams[1], corner.vdd)

    record = {"corner": corner.name, "lane_bit": lane_bit, "skews_ps": list(map(float, skews)),
              "table_ps": list(map(float, table)), "codes": {k: v for k, v in codes.items() if k != "loads"},
              "trace_codes": training.trace.codes.tolist(), "trace_strobe": training.trace.strobe.tolist(),
              "trace_phase": list(training.trace.phase), "figures": found}
    (corner.folder / "lane.json").write_text(json.dumps(record, indent=1, default=float))

    spent = os.times()
    figures = {
        "errors": found["errors"], "bits": found["bits"], "eye_ps": found["eye_ps"],
        "energy_pj": found["energy_pj"], "dq_clk_offset_ps": found["offset_ps"],
        "path_offset_ps": fanout, "early": found["early"], "late": found["late"],
        "transitions": found["transitions"],
        "edge_steady_misses": found["edge_steady_misses"], "bit_code": codes["bit"], "strobe_code": codes["strobe"],
        "qdly_code": quadrature, "qdly_delay_ps": quadrature_ps, "train_steps": training.steps,
        "model_residual_skew_ps": training.residual_skew_ps, "lane_skew_ps": skews[lane_bit],
        "cpu_s": (spent.children_user + spent.children_system + spent.user + spent.system)
                 - (started.children_user + started.children_system + started.user + started.system),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


PROBES = ["v(pad1)", "v(dq_d)", "v(vmid)", "v(clk_e)", "v(clk_eb)", "v(clk_q)", "v(clk_d4)",
          *(f"v({name})" for name in OUTPUTS), "i(vbit)", "i(vstrobe)", "i(vreference)"]


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
