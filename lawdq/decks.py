"""Decks of the lane: stimulus, logic inputs, mismatch parameters and the whole-lane netlist."""

import re
from pathlib import Path

from . import netlist, ngspice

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

# VREF's one network: the bench's source behind 200 ohm, and the reference inputs of the byte's seven
# other receivers beside the bit
VREF_NETWORK = ["Vvref vref_source 0 {vref}", "Rvref vref_source vref 200",
                *(f"Xvref_load{index} vref vss lawdq_refload" for index in range(1, 8))]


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
    clkbufb, qdly and the master's copies master1 and master2, to the ΔVt of their devices.
    """
    draw = draw or {}
    stop = bursts(lengths)[-1]["end"] + TAIL
    lines = [
        f".include {ROOT}/channel/lawdq_channel.sp",
        *(f".include {ROOT}/spice/{level}.sp" for level in ("lawdq_bit", "lawdq_strobe", "lawdq_bitload", "lawdq_clockload",
                                                              "lawdq_refload")),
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
    lines += VREF_NETWORK + [""]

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
                            ("buf", "clkbuf"), ("bufb", "clkbufb"), ("qdly", "qdly"), ("master1", "master1"),
                            ("master2", "master2")) if block in draw)
    lines += [
        "* the IP",
        "Xvmid vmid vdd_reference vss lawdq_vmid",
        "Xstrobe padp padn en st0 st1 st2 st3 st4 st5 gate bl0 bl1 bl2 bl3 sc0 sc1 sc2 sc3 sc4 sc5"
        " qc0 qc1 qc2 qc3 qc4 qc5 rst clk_e clk_eb clk_q clk_qb clk_d2 clk_d4 vdd_strobe vss lawdq_strobe",
        "Xbit pad1 vref en rt0 rt1 rt2 rt3 rt4 rt5 c0 c1 c2 c3 c4 c5 cal"
        " tq0 tq1 tq2 tq3 tq4 tqb0 tqb1 tqb2 tqb3 tqb4 te0 te1 te2 te3 te4 teb0 teb1 teb2 teb3 teb4"
        " clk_q clk_qb clk_e clk_eb rst vmid " + " ".join(OUTPUTS) + " dq_d dq_db vdd_bit vss lawdq_bit",
    ]
    lines[-2] += " clock_n={clock_n} clock_p={clock_p}".format(**codes["loads"]) + ((" " + strobe_draw) if strobe_draw else "")
    lines[-1] += " load_n={load_n} load_p={load_p}".format(**codes["loads"]) + ((" " + bit_draw) if bit_draw else "")
    # the seven other bits lumped, one device a pin, to spare the lane 48 device evaluations
    lines += ["Xdummy clk_q clk_qb clk_e clk_eb vdd_dummy vss lawdq_bitload"
              " clock_n={clock_n} clock_p={clock_p} bits=7".format(**codes["loads"])]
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
        *NEWTON,
        # Only the analysed vectors are kept: a tenth of the memory and about a tenth less CPU.
        # The pad-to-clock run drops this command with the rest of the section and keeps its own.
        "save " + " ".join(PROBES),
        "run",
        "wrdata lane.txt " + " ".join(PROBES),
        ".endc",
    ]
    return "\n".join(lines), stop


OUTPUTS = [f"{group}{index}" for group in ("q", "qb", "e", "eb") for index in range(4)]

# Newton tolerances of the lane's transient: 100 uV and 1 nA instead of 1 uV and 1 pA take a
# seventh of the iterations out of the tt lane and move no crossing by more than 0.2 ps. They
# are set in the control section, which the pad-to-clock block run leaves out, so that run
# keeps its own.
NEWTON = ["set vntol=1e-4", "set abstol=1e-9"]

PHASES = ("q", "qb", "e", "eb")
PROBES = ["v(dq_d)", "v(dq_db)", "v(clk_e)", "v(clk_eb)", "v(clk_q)", "v(clk_qb)", "v(clk_wr)", "v(gate)",
          *(f"v({name})" for name in OUTPUTS), "i(vbit)", "i(vstrobe)", "i(vreference)",
          "v(xstrobe.rx_out)", "v(xstrobe.xgate.en)"]


def bench_body(name):
    """A bench deck of benches/ without its title line and .end, for a block run of our own."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def fanout_loads(corner):
    """Gate fins that a byte hangs on each sampler clock, for the dummy bits and the DQ path's buffer copy."""
    return clock_fins(corner.netlist.read_text())


def clock_fins(text):
    """One bit's sampler and demux clock fins, the dq_d load, and the fins of a qdly copy's input, the
    divider's clock and a sampler's clock (the qdly detector), from a netlist text."""
    sampler = netlist.gate_fins(text, "lawdq_sa", "clk")
    demux = netlist.gate_fins(text, "lawdq_demux4", "clk")
    clock = {side: sampler[side] + demux[side] for side in "np"}
    if not clock["n"] or not clock["p"]:
        raise ngspice.SimulationError("no gate load found on the sampler and demux clocks")
    copy = netlist.gate_fins(text, "lawdq_qdly", "in")
    divider = netlist.gate_fins(text, "lawdq_div4", "clk")
    # clk_e carries eight bits' clocks; dq_d carries four sampler inputs, about one pair gate each
    return {"clock_n": int(clock["n"]), "clock_p": int(clock["p"]),
            "load_n": int(max(8 * clock["n"] - 4 * 8, 1)), "load_p": int(8 * clock["p"]),
            "copy_n": int(copy["n"]), "copy_p": int(copy["p"]), "divider_n": int(divider["n"]),
            "divider_p": int(divider["p"]), "detector_n": int(sampler["n"]), "detector_p": int(sampler["p"])}


# device flavours of the pins that rail_load stands in for
RAIL_PINS = {"copy": ("nmos_slvt", "pmos_slvt"), "divider": ("nmos_rvt", "pmos_rvt"),
             "detector": ("nmos_lvt", "pmos_lvt")}


def rail_load(name, net, loads, copies=0, divider=False, detector=False):
    """A strobe-slice clock rail's load for a deck with no bits: a byte's clock pins and wires
    (lawdq_clockload), and as gate fins the qdly copy inputs, the divider's clock and the detector's
    clock that the deck leaves out. The deck includes spice/lawdq_clockload.sp."""
    lines = [f"X{name} {net} vdd vss lawdq_clockload clock_n={loads['clock_n']} clock_p={loads['clock_p']}"]
    pins = [("copy", index) for index in range(copies)] + [("divider", 0)] * divider + [("detector", 0)] * detector
    for kind, index in pins:
        nmos, pmos = RAIL_PINS[kind]
        tag = f"{name}_{kind}{index if kind == 'copy' else ''}"
        lines += [f"N{tag}_n vss {net} vss vss {nmos} l=20n nfin={loads[kind + '_n']}",
                  f"N{tag}_p vdd {net} vdd vdd {pmos} l=20n nfin={loads[kind + '_p']}"]
    return lines


CLOCK_LOAD = f".include {ROOT}/spice/lawdq_clockload.sp"
