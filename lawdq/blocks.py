"""Block runs at a corner and the model's parameter file that they feed."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import decks, measure, mismatch, netlist, ngspice, prbs

PARAMETERS = "parameters.txt"

# block runs side by side, each one ngspice thread in its own folder; make lane runs more
WORKERS = int(os.environ.get("LAWDQ_BLOCK_WORKERS", "3"))

# the longest runs start first, so that the short ones fill in at the end
LONGEST_FIRST = ("path", "sampler", "rx", "timing_rail", "dly", "qdly", "sensitivity_lawdq_sa")

JITTER_PS = 1.0
UI = decks.UI
MID = 32

# values a line: a count, "word", or None for a record of any length
NAMES = {
    "corner": "word", "vdd_v": 1, "pulse_step_ps": 1,
    "pulse_victim_v": None, "pulse_xtalk_v": None, "pulse_strobe_v": None,
    "vref_v": 1, "rx_tau_ps": 1, "data_delay_rise_ps": 1, "data_delay_fall_ps": 1, "rx_trim_mv": 63,
    "dqs_delay_rise_ps": 1, "dqs_delay_fall_ps": 1, "strobe_delay_rise_ps": 1, "strobe_delay_fall_ps": 1,
    "dqs_trim_mv": 63, "dqs_duty_ps": 63,
    "dly_table_ps": 64, "dly_rise_table_ps": 64, "dly_fall_table_ps": 64, "qdly_table_ps": 64,
    "sa_aperture_rise_ps": 1, "sa_aperture_fall_ps": 1, "sa_slope_v_per_ps": 1,
    "sa_trim_mv": 31, "sa_resolve_ps": 1, "rx_wake_ns": 1, "jitter_ps": 1, "draws": 1,
}

# one line a draw
DRAWN = {
    "draw_skew_ps": 8, "draw_rx_offset_mv": 8, "draw_dqs_offset_mv": 1, "draw_sa_offset_mv": 32,
    "draw_pd_offset_ps": 1, "draw_qdly_error_ps": 4, "draw_clock_error_ps": 2,
}


# parameter file

def format_parameters(values, notes=()):
    """The parameter file's text, names in the model's order, each note as a comment."""
    missing = [name for name in [*NAMES, *DRAWN] if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    lines = [f"# {note}" for note in notes]
    for name, width in NAMES.items():
        if width == "word":
            lines.append(f"{name} {values[name]}")
        else:
            lines.append(f"{name} " + " ".join(f"{value:.6g}" for value in np.atleast_1d(values[name])))
    for name in DRAWN:
        lines += [f"{name} " + " ".join(f"{value:.6g}" for value in np.atleast_1d(row)) for row in values[name]]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Every quantity of a parameter file; an unknown, missing, repeated or garbled line raises ValueError."""
    text = Path(path).read_text()
    found, rows = {}, {name: [] for name in DRAWN}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, *fields = line.split()
        where = f"{path} line {number}"
        if name not in NAMES and name not in DRAWN:
            raise ValueError(f"{where}: unknown name {name}")
        if not fields:
            raise ValueError(f"{where}: {name} has no value")
        if NAMES.get(name) == "word":
            if len(fields) != 1:
                raise ValueError(f"{where}: {name} takes one word")
            found[name] = fields[0]
            continue
        try:
            numbers = np.array([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{where}: {name} holds a value that is not a number") from None
        if not np.all(np.isfinite(numbers)):
            raise ValueError(f"{where}: {name} holds a value that is not finite")
        width = NAMES.get(name, DRAWN.get(name))
        if width is not None and numbers.size != width:
            raise ValueError(f"{where}: {name} has {numbers.size} values, needs {width}")
        if name in DRAWN:
            rows[name].append(numbers)
        elif name in found:
            raise ValueError(f"{where}: {name} appears twice")
        else:
            found[name] = numbers if width is None or width > 1 else float(numbers[0])
    missing = [name for name in NAMES if name not in found]
    missing += [name for name in DRAWN if not rows[name]]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    draws = found["draws"]
    if draws != int(draws) or draws < 1:
        raise ValueError(f"{path}: draws must be a whole number above 0, got {draws}")
    for name, lines in rows.items():
        if len(lines) != int(draws):
            raise ValueError(f"{path}: {name} has {len(lines)} lines for {int(draws)} draws")
        found[name] = np.array(lines)
    lengths = {name: found[name].size for name in ("pulse_victim_v", "pulse_xtalk_v", "pulse_strobe_v")}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"{path}: pulse records differ in length {lengths}")
    return found


# bench figures

def coded_figures(found, prefix, kind, unit, magnitude):
    """(signed code, sign letter, value) of a bench's `PREFIXkind_m7_unit` style figures, each
    checked to lie within -magnitude .. +magnitude and to be finite."""
    pattern = re.compile(rf"{re.escape(prefix)}{kind}_([mp])(\d+)_{unit}")
    measured = []
    for name, value in found.items():
        match = pattern.fullmatch(name)
        if not match:
            continue
        code = int(match[2]) * (-1 if match[1] == "m" else 1)
        if abs(code) > magnitude:
            raise ValueError(f"{name} lies outside codes -{magnitude} .. +{magnitude}")
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        measured.append((code, match[1], float(value)))
    return measured


def trim_curve(found, prefix, magnitude):
    """Trim at signed codes -magnitude .. +magnitude from a bench's `PREFIXtrim_m7_mv` style figures.

    Codes the bench does not measure are filled by linear interpolation between the codes it
    does; both ends must be measured, since nothing is extrapolated. The sign-magnitude code
    +0 stands for 0, and -0 only when +0 is missing; a bench that measures neither gives its
    trims relative to code 0 already. The curve is taken relative to code 0, because the
    code-0 offset goes into the mismatch draws.
    """
    measured = {}
    for code, sign, value in coded_figures(found, prefix, "trim", "mv", magnitude):
        if code == 0 and sign == "m" and f"{prefix}trim_p0_mv" in found:
            continue
        measured[code] = value
    if -magnitude not in measured or magnitude not in measured:
        raise ValueError(f"the bench gave no {prefix}trim_m{magnitude}_mv and {prefix}trim_p{magnitude}_mv")
    measured.setdefault(0, 0.0)
    codes = np.array(sorted(measured))
    curve = np.interp(np.arange(-magnitude, magnitude + 1), codes, [measured[code] for code in codes])
    return curve - curve[magnitude]


def oriented(curve, direction):
    """A trim curve with positive values raising the threshold, given which way a positive code moved it."""
    top = curve[-1] - curve[len(curve) // 2]
    if direction == 0 or top == 0:
        raise ValueError("the trim's direction is unknown")
    return curve if np.sign(top) == np.sign(direction) else -curve


def figures(found, names, bench):
    """The named figures of a bench, each required."""
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"the {bench} bench printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def duty_curve(found, prefix, magnitude):
    """Rising less falling delay at signed codes -magnitude .. +magnitude from a bench's
    `PREFIXduty_m8_ps` style figures, interpolated linearly between the measured codes. Both ends and
    code 0 must be measured, and unlike a trim the curve keeps its value at code 0."""
    measured = {}
    for code, _, value in coded_figures(found, prefix, "duty", "ps", magnitude):
        if code in measured and measured[code] != value:
            raise ValueError(f"{prefix}duty_m0_ps and {prefix}duty_p0_ps differ")
        measured[code] = value
    missing = [code for code in (-magnitude, 0, magnitude) if code not in measured]
    if missing:
        raise ValueError(f"the bench gave no {prefix}duty figure at code {', '.join(map(str, missing))}")
    codes = np.array(sorted(measured))
    return np.interp(np.arange(-magnitude, magnitude + 1), codes, [measured[code] for code in codes])


# The rx bench's control section reads these variables: the block runs skip its duty runs at the trim
# ends and its sensitivity runs, which the model does not use, and run the DQS trim in a deck of its
# own. That deck leaves out the DQ receiver and its load, whose inputs leave gate fins on their nets
# (en and the trim code are shared). The other deck keeps both receivers for the delays, the wakes,
# the DQ trim and its settling, and replays the strobe deck's last sweep during the settling, as the
# whole bench does.
BLOCK_RUN = "set rx_block_run"
RECEIVER_PARTS = {"rx_dqs": ("set rx_dqs_part", "Xrx", ("Xrxload",)), "rx_dq": ("set rx_dq_part", None, ())}
SWEEP = re.compile(r'(?m)^"?rx_strobe_sweep: ((?:[-+0-9.eE]+ +)*[-+0-9.eE]+) *"? *$')


def receiver_decks(body, text):
    """The rx bench's two block-run decks, by name, from its body and the netlist text of the cells."""
    if body.count(".control") != 1:
        raise ngspice.SimulationError("the rx bench has no single control section to mark as a block run")
    nmos, pmos = decks.RAIL_PINS["divider"]
    found = {}
    for name, (part, receiver, loads) in RECEIVER_PARTS.items():
        lines = body.replace(".control", f".control\n{BLOCK_RUN}\n{part}").splitlines()
        for instance in (receiver, *loads) if receiver else ():
            chosen = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
            if len(chosen) != 1:
                raise ngspice.SimulationError(f"the rx bench has no single {instance} to leave out")
            words = lines.pop(chosen[0]).split()
            if chosen[0] < len(lines) and lines[chosen[0]].startswith("+"):
                raise ngspice.SimulationError(f"{instance} goes on over more than one line")
            if instance != receiver:
                continue
            cell, nets = words[-1], words[1:-1]
            ports, _ = mismatch.subckt(text, cell)
            if len(nets) != len(ports):
                raise ngspice.SimulationError(f"{instance} gives {len(nets)} nets for the {len(ports)} ports of {cell}")
            pins = []
            for port, net in zip(ports, nets):
                if port in ("out", "outb", "vdd", "vss"):
                    continue
                fins = netlist.gate_fins(text, cell, port)
                pins += [f"N{instance}_{port}_{kind} {rail} {net} {rail} {rail} {model} l=20n nfin={fins[kind]:g}"
                         for kind, rail, model in (("n", "vss", nmos), ("p", "vdd", pmos)) if fins[kind]]
            lines[chosen[0]:chosen[0]] = pins
        found[name] = "\n".join(lines)
    return found


def receivers(corner):
    bodies = receiver_decks(decks.bench_body("rx"), corner.netlist.read_text())
    log = ngspice.run(corner, "rx_dqs", bodies["rx_dqs"])
    sweep = SWEEP.findall(log)
    if len(sweep) != 1:
        raise ngspice.SimulationError("the strobe receiver's block run printed no single rx_strobe_sweep")
    return receiver_figures(ngspice.values(log) | ngspice.values(ngspice.run(corner, "rx_dq", with_sweep(bodies["rx_dq"], sweep[0]))))


def with_sweep(body, sweep):
    """The DQ receiver's deck with the strobe's sweep set at the head of its control section, twenty
    values a line."""
    values = sweep.split()
    lines = [f"set rx_strobe_sweep = ( {' '.join(values[:20])} )"]
    lines += [f"set rx_strobe_sweep = ( $rx_strobe_sweep {' '.join(values[start:start + 20])} )"
              for start in range(20, len(values), 20)]
    return body.replace(".control\n", ".control\n" + "\n".join(lines) + "\n", 1)


def receiver_figures(found):
    """The receivers' trims, rx_dqs's output delays, which time the gate, and the latest of the receivers' wake times and the DQ trim's settling after en. The data and clock paths' delays and the
    receiver's bandwidth come from the pad-to-clock run."""
    named = figures(found, ["dqs_delay_rise_ps", "dqs_delay_fall_ps", "rx_wake_ns", "dqs_wake_ns", "dq_trim_wake_ns"],
                    "rx")
    return {"dqs_delay_rise_ps": named["dqs_delay_rise_ps"], "dqs_delay_fall_ps": named["dqs_delay_fall_ps"],
            "rx_wake_ns": max(named["rx_wake_ns"], named["dqs_wake_ns"], named["dq_trim_wake_ns"]),
            "rx_trim_mv": trim_curve(found, "dq_", 31), "dqs_trim_mv": trim_curve(found, "dqs_", 31)}


def saving_what_it_reads(body):
    """A bench body that saves only the vectors its control section names, which changes no figure
    and takes about 3 % of the CPU off the sampler bench."""
    netlist_part, control = body.split(".control", 1)
    if re.search(r"(?im)^\.save\b", netlist_part) or re.search(r"[vi]\([^)]*\$", control):
        raise ngspice.SimulationError("the bench saves its own vectors or names one through a variable")
    names = dict.fromkeys(match.lower() for match in re.findall(r"\b[vi]\(\w+\)", control))
    return f"{netlist_part}.save {' '.join(names)}\n.control{control}"


def sampler(corner):
    # signoff fills in $ROOT, the project's folder, where a deck includes a level cell
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(decks.ROOT), decks.bench_body("sampler"))
    return sampler_figures(ngspice.values(ngspice.run(corner, "sampler", saving_what_it_reads(body))))


def sampler_figures(found):
    named = figures(found, ["aperture_rise_ps", "aperture_fall_ps", "slope_v_per_ps", "resolve_ps"], "sampler")
    return {"sa_aperture_rise_ps": named["aperture_rise_ps"], "sa_aperture_fall_ps": named["aperture_fall_ps"],
            "sa_slope_v_per_ps": named["slope_v_per_ps"], "sa_resolve_ps": named["resolve_ps"],
            "sa_trim_mv": trim_curve(found, "", 15)}


# quadrature delay against code

QDLY_SETTLE = 40e-12
QDLY_CODES = list(range(64))

# strobe edge spacing at codes 0 and 63
QDLY_SPACING = (105e-12, 150e-12)

# one rising edge ahead of code 0, so that every code's period starts with a falling edge
QDLY_LEAD = QDLY_SETTLE + QDLY_SPACING[0]


def qdly_spacing(code):
    """Edge spacing at a code. It grows with the code as the delay does at ss_hot, the slowest
    corner: at code 63 there clk_q rises 95 ps after clk_e, 55 ps ahead of the period's end."""
    low, high = QDLY_SPACING
    return low + (high - low) * code / 63


def qdly_starts(codes=QDLY_CODES):
    """Start of each code's period, and the end of the last."""
    return QDLY_LEAD + np.concatenate([[0.0], np.cumsum([2 * qdly_spacing(code) + QDLY_SETTLE for code in codes])])


def qdly_deck(vdd, loads):
    """One lawdq_qdly copy stepped through QDLY_CODES in one run, with a falling and a rising
    strobe edge a code, its input and outputs loaded as the strobe slice loads the working copy's.

    A code's newly switched loads start from wherever they were left, so the falling edge after
    a code change only brings them to their cycle and is not measured.
    """
    starts = qdly_starts()
    strobe_times, strobe_levels = [QDLY_SETTLE], [0.0, vdd]
    code_times, code_levels = [], {bit: [vdd] for bit in range(6)}
    for position, code in enumerate(QDLY_CODES):
        start = starts[position]
        code_times.append(start)
        for bit in range(6):
            code_levels[bit].append(0.0 if (code >> bit) & 1 else vdd)
        for edge, level in enumerate((0.0, vdd)):
            strobe_times.append(start + QDLY_SETTLE + edge * qdly_spacing(code))
            strobe_levels.append(level)
    stop = starts[-1]
    lines = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        "",
        "* strobe from a kit inverter and the byte buffer; the copy's other rail is held",
        f"Vstrobe strobe_n 0 PWL({decks.pwl(strobe_times, [vdd - level for level in strobe_levels])})",
        "Xstrobe vss vdd strobe_n strobe INVx1_ASAP7_75t_R",
        "Xbuffer strobe clk_e vdd vss lawdq_clkbuf",
        "Vhold hold_n 0 {vdd}",
        "Xhold vss vdd hold_n hold INVx1_ASAP7_75t_R",
        "",
        "* clk_e's load in the strobe slice: the bits, the master's first copy and the divider",
        decks.CLOCK_LOAD,
        *decks.rail_load("pins_e", "clk_e", loads, copies=1, divider=True),
        "",
        "* code bits through kit inverters",
    ]
    for bit in range(6):
        lines += [f"Vcode{bit} code{bit}_n 0 PWL({decks.pwl(code_times, code_levels[bit])})",
                  f"Xcode{bit} vss vdd code{bit}_n c{bit} INVx1_ASAP7_75t_R"]
    lines += [
        "",
        "Xcopy clk_e hold c0 c1 c2 c3 c4 c5 clk_q clk_qb vdd vss lawdq_qdly",
        *decks.rail_load("pins_q", "clk_q", loads, copies=1),
        *decks.rail_load("pins_qb", "clk_qb", loads, copies=1),
        ".save v(clk_e) v(clk_q)",
        "* The lane's transient settings, because the model must place clk_q where the lane does: the",
        "* lane's 5 ps largest step puts clk_q about 0.6 ps later than a converged step (0.5 ps) does.",
        ".options klu rshunt=1e11 cshunt=1e-17 abstol=1n vntol=100u",
        f".tran 1p {stop * 1e9:.4f}n 0 5p uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata qdly_table.txt v(clk_e) v(clk_q)", ".endc",
    ]
    return "\n".join(lines), starts


def qdly_delays(time, clock, delayed, vdd, starts, codes=QDLY_CODES):
    """Rising delay at each code, from the rising edge that closes each code's period (from
    starts[n] to starts[n + 1]), and the delayed clock's slope at mid-rail in V/ps.

    The model times clk_q and clk_qb from rising clk_e and clk_eb, and the lock races rising edges,
    so the table takes the rising edge alone."""
    half = vdd / 2
    inputs, senses = measure.crossings(time, clock, half)
    outputs, output_senses = measure.crossings(time, delayed, half)
    table = np.zeros(len(codes))
    for position, code in enumerate(codes):
        start, stop = starts[position], starts[position + 1]
        chosen = np.flatnonzero((inputs > start) & (inputs < stop))
        if chosen.size != 2:
            raise ValueError(f"code {code}: {chosen.size} strobe edges in its period, expected 2")
        if list(senses[chosen]) != [-1, 1]:
            raise ValueError(f"code {code}: the strobe edges are not a falling and then a rising one")
        index = chosen[1]
        later = np.flatnonzero(outputs > inputs[index])
        if later.size == 0 or outputs[later[0]] > stop:
            raise ValueError(f"code {code}: no delayed edge after the strobe edge at {inputs[index]:.4g} s")
        if output_senses[later[0]] != senses[index]:
            raise ValueError(f"code {code}: the delayed edge after {inputs[index]:.4g} s is of the other sense,"
                             " so the delay exceeds the edge spacing")
        table[position] = (outputs[later[0]] - inputs[index]) * 1e12
    slope = np.gradient(delayed, time)
    at = np.searchsorted(time, outputs)
    return table, float(np.median(np.abs(slope[np.clip(at, 0, time.size - 1)]))) * 1e-12


def quadrature_table(corner):
    deck, starts = qdly_deck(corner.vdd, decks.fanout_loads(corner))
    ngspice.run(corner, "qdly_table", deck)
    wave = measure.read_wrdata(corner.folder / "qdly_table" / "qdly_table.txt", ["v(clk_e)", "v(clk_q)"])
    table, slope = qdly_delays(wave["time"], wave["v(clk_e)"], wave["v(clk_q)"], corner.vdd, starts)
    return {"qdly_table_ps": table, "clock_slope_v_per_ps": slope}


# delay line and channel

def delay_table(corner):
    """Delay against code of lawdq_dly from the dly bench's table file: the mean of both edges,
    the rising and the falling delays."""
    ngspice.run(corner, "dly", decks.bench_body("dly"))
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


def channel_pulses(corner, step=0.5e-12, length=3e-9):
    """Victim, crosstalk and strobe pulse responses at the pads, from the driver's launch, with the
    lane's drivers, pads and ODT (the IP's resistor at the corner's scale)."""
    launch = 100e-12
    pulse = decks.pwl([launch, launch + UI], [0.0, corner.params["vddq"], 0.0])
    lines = [
        f".include {decks.ROOT}/channel/lawdq_channel.sp",
        "Vpulse pulse 0 PWL(" + pulse + ")", "Vquiet quiet 0 0",
        "Rdrive_a1 pulse dram_a1 40", "Rdrive_a0 quiet dram_a0 40", "Rdrive_a2 quiet dram_a2 40",
        "Rdrive_b1 quiet dram_b1 40", "Rdrive_b0 pulse dram_b0 40", "Rdrive_b2 quiet dram_b2 40",
        "Rdrive_s pulse dram_s 40",
        "Xvictim dram_a0 dram_a1 dram_a2 pad_a0 pad_a1 pad_a2 0 lawdq_ch3",
        "Xneighbour dram_b0 dram_b1 dram_b2 pad_b0 pad_b1 pad_b2 0 lawdq_ch3",
        "Xstrobe dram_s pad_s 0 lawdq_ch1",
    ]
    for node in ("a0", "a1", "a2", "b0", "b1", "b2", "s"):
        lines += [f"Cdram_{node} dram_{node} 0 200f", f"Cpad_{node} pad_{node} 0 200f", f"Rodt_{node} pad_{node} 0 {{60*rscale}}"]
    lines += [f".tran {step * 1e12:g}p {(launch + length) * 1e9:g}n 0 {step * 1e12:g}p", ".control",
              "set wr_singlescale", "set wr_vecnames", "run",
              "linearize v(pad_a1) v(pad_b1) v(pad_s)",
              "wrdata pulses.txt v(pad_a1) v(pad_b1) v(pad_s)", ".endc"]
    ngspice.run(corner, "pulses", "\n".join(lines))
    wave = measure.read_wrdata(corner.folder / "pulses" / "pulses.txt", ["v(pad_a1)", "v(pad_b1)", "v(pad_s)"])
    grid = launch + np.arange(0, length, step)
    sample = {name: np.interp(grid, wave["time"], wave[name]) for name in ("v(pad_a1)", "v(pad_b1)", "v(pad_s)")}
    return sample["v(pad_a1)"], sample["v(pad_b1)"], sample["v(pad_s)"], step * 1e12


# dqs_gate without its edge counter

# The counter closes the gate only at a burst's end, after everything the pad-to-clock run measures,
# so that run puts gate fins on its flops' clock and clear pins and ties the flops' outputs to their
# cleared levels (q low, qb high). en then follows gate alone, and no delay moved by 0.001 ps at
# ss_hot. The duty run keeps the whole gate: rx_dqs drives it alone, and at tt the fins moved the
# duty at code -24 by 0.07 ps.
GATE = "lawdq_dqs_gate"
COUNTERLESS = "lawdq_dqs_gate_counterless"
FLOP = "dqs_gate_flop"


def counterless_gate(text):
    """lawdq_dqs_gate of a netlist text as the subcircuit COUNTERLESS, its flops left out."""
    header = re.search(rf"(?ims)^\.subckt\s+{GATE}\s.*?\n(?!\+)", text + "\n")
    cells = netlist.subcircuits(text)
    if not header or GATE not in cells or FLOP not in cells:
        raise ngspice.SimulationError(f"the netlist has no {GATE} with its {FLOP}")
    ports = cells[FLOP][0]
    if ports[:6] != ["d", "ck", "ckb", "rn", "q", "qb"]:
        raise ngspice.SimulationError(f"{FLOP} has ports {' '.join(ports)}, expected d ck ckb rn q qb first")
    fins = {pin: netlist.gate_fins(text, FLOP, pin) for pin in ("ck", "ckb", "rn")}
    nmos, pmos = decks.RAIL_PINS["divider"]
    lines, flops = [header[0].strip().replace(GATE, COUNTERLESS, 1)], 0
    for words in cells[GATE][1]:
        nodes = [word for word in words if "=" not in word]
        if not nodes[0].lower().startswith("x") or nodes[-1].lower() != FLOP:
            lines.append(" ".join(words))
            continue
        name, nets = nodes[0][1:], dict(zip(ports, nodes[1:-1]))
        for pin, found in fins.items():
            lines += [f"N{name}_{pin}_n {nets['vss']} {nets[pin]} {nets['vss']} {nets['vss']} {nmos} l=20n nfin={found['n']:g}",
                      f"N{name}_{pin}_p {nets['vdd']} {nets[pin]} {nets['vdd']} {nets['vdd']} {pmos} l=20n nfin={found['p']:g}"]
        lines += [f"V{name}_q {nets['q']} {nets['vss']} 0", f"V{name}_qb {nets['qb']} {nets['vdd']} 0"]
        flops += 1
    if not flops:
        raise ngspice.SimulationError(f"{GATE} has no {FLOP} to leave out")
    return "\n".join(lines + [f".ends {COUNTERLESS}"])


# pad-to-clock paths at mid codes

PATH_SETTLE = 1.2e-9
PATH_BITS = 48
PATH_STATE = 0x3A
PATH_SKIPPED = 6
PATH_TAIL = 0.6e-9
PATH_TAUS = np.arange(0.0, 80.5, 0.5) * 1e-12

# lane lines that the short run replaces: sources, burst timing, probes
REPLACED = re.compile(r"(?i)^(venable|vdrive|vgate_en|[vx]bl\d|\.tran|\.control|set |save |run$|wrdata|\.endc)")
PATH_PROBES = ["v(pad1)", "v(vref)", "v(padp)", "v(padn)", "v(dq_d)", "v(dq_db)", "v(clk_e)", "v(clk_eb)"]


# The pad-to-clock figures see the divider only through its clock pin, and a demultiplexer through
# its clock pin and its input. The run puts the divider's clock fins in its place, as rail_load does
# for the blocks a deck leaves out, and keeps of each demultiplexer its clock buffers and the picks on
# its input (DEMUX_FRONT). The retimer's loads on their outputs go. Against the whole lane no delay
# moved by more than 0.003 ps at tt and ff_cold, and the run takes about a third less CPU.
PINNED = {"lawdq_strobe": "lawdq_div4"}
DEMUX, DEMUX_FRONT = "lawdq_demux4", "lawdq_demux4_front"
UNLOADED = re.compile(r"^X(load_\w+|clk_wr) ")


def demux_front(text):
    """lawdq_demux4 of a netlist text as DEMUX_FRONT: its clock buffers, the picks on d with the first
    slot selected and their held inputs low, and its flops as gate fins on their clocks."""
    cells = netlist.subcircuits(text)
    missing = [cell for cell in (DEMUX, "demux4_pick", "demux4_index", "demux4_flop") if cell not in cells]
    if missing:
        raise ngspice.SimulationError(f"the netlist has no {', '.join(missing)}")
    ports, body = cells[DEMUX]
    pick_ports, pick_devices = cells["demux4_pick"]
    nmos, pmos = decks.RAIL_PINS["divider"]
    lines, wires, picks, ties = [f".subckt {DEMUX_FRONT} " + " ".join(ports)], [], 0, []
    for words in body:
        nodes = [word for word in words if "=" not in word]
        kind = nodes[-1].lower() if nodes[0][0] in "Xx" else nodes[0][0].lower()
        if kind == "n" and nodes[2] != "rst":
            lines.append(" ".join(words))
        elif kind == "c":
            wires.append(words)
        elif kind in ("demux4_index", "demux4_flop"):
            nets = dict(zip(cells[kind][0], nodes[1:-1]))
            for pin in ("ck", "ckb"):
                fins = netlist.gate_fins(text, kind, pin)
                lines += [f"N{nodes[0][1:]}_{pin}_n vss {nets[pin]} vss vss {nmos} l=20n nfin={fins['n']:g}",
                          f"N{nodes[0][1:]}_{pin}_p vdd {nets[pin]} vdd vdd {pmos} l=20n nfin={fins['p']:g}"]
        elif kind == "demux4_pick" and nodes[1] == "d":
            nets = dict(zip(pick_ports, nodes[1:-1]))
            for device in pick_devices:
                lines.append(" ".join([f"{device[0]}_{nodes[0][1:]}", *(nets.get(net, net) for net in device[1:5]),
                                       *device[5:]]))
            selected = picks == 0
            ties += [f"V{nets['s']} {nets['s']} {'vdd' if selected else 'vss'} 0",
                     f"V{nets['sb']} {nets['sb']} {'vss' if selected else 'vdd'} 0", f"V{nets['b']} {nets['b']} vss 0"]
            picks += 1
    if not picks:
        raise ngspice.SimulationError(f"{DEMUX} has no pick on its input d")
    # wires on the nets left driven; the tied ones need none
    kept = {word for line in lines[1:] for word in line.split()[1:5]} - {line.split()[1] for line in ties}
    lines += [" ".join(words) for words in wires if words[1] in kept]
    return "\n".join(lines + ties + [f".ends {DEMUX_FRONT}"])


def clock_pins_only(level, cell, text):
    """A level cell's text with every instance of cell replaced by n and p gate fins on its clk net,
    the fins counted in the cell's netlist text."""
    ports, _ = mismatch.subckt(text, cell)
    if "clk" not in ports:
        raise ngspice.SimulationError(f"{cell} has no clk port")
    fins = netlist.gate_fins(text, cell, "clk")
    nmos, pmos = decks.RAIL_PINS["divider"]
    lines, replaced = [], 0
    for line in level.splitlines():
        nodes = [word for word in line.split() if "=" not in word]
        if not nodes or nodes[0][0] not in "Xx" or nodes[-1].lower() != cell.lower():
            lines.append(line)
            continue
        if len(nodes) != len(ports) + 2:
            raise ngspice.SimulationError(f"{nodes[0]} gives {len(nodes) - 2} nets for the {len(ports)} ports of {cell}")
        name, net = nodes[0][1:], nodes[1 + ports.index("clk")]
        lines += [f"N{name}_clk_n vss {net} vss vss {nmos} l=20n nfin={fins['n']:g}",
                  f"N{name}_clk_p vdd {net} vdd vdd {pmos} l=20n nfin={fins['p']:g}"]
        replaced += 1
    if not replaced:
        raise ngspice.SimulationError(f"no {cell} in the level cell to replace by its clock pins")
    return "\n".join(lines)


def path_pattern():
    """The victim's bits: PRBS7 with runs of one to six bits of both values."""
    return prbs.prbs7(PATH_BITS, PATH_STATE)


def path_deck(corner, loads):
    """The lane with codes at mid-scale and a short read after a shorter static time: the victim
    carries PRBS7 from the strobe's first preamble edge on, the neighbours stay quiet."""
    vdd, high = corner.vdd, corner.params["vddq"]
    codes = {"vdd": vdd, "vddq": high, "bit": MID, "strobe": MID, "qdly": MID, "rx_trim": 0, "dqs_trim": 0,
             "tq": 0, "tqb": 0, "te": 0, "teb": 0, "loads": loads}
    quiet = np.zeros(16, dtype=int)
    text, _ = decks.lane_deck(codes, [quiet, quiet, quiet], [0.0, 0.0, 0.0], (16,))
    kept = [line for line in text.splitlines() if not REPLACED.match(line) and not UNLOADED.match(line)]
    for name in ("Xbit ", "Xstrobe ", "Xdata ", "Sdrive1 ", "Sdrivet ", "Sdrivec "):
        if not any(line.startswith(name) for line in kept):
            raise ngspice.SimulationError(f"the lane deck has no {name.strip()} line to reuse")
    text = "\n".join(kept)
    cells = corner.netlist.read_text()
    for level in ("lawdq_bit", "lawdq_strobe"):
        include = f".include {decks.ROOT}/spice/{level}.sp"
        if text.count(include) != 1:
            raise ngspice.SimulationError(f"the lane deck has no single {include}")
        level_text = (decks.ROOT / "spice" / f"{level}.sp").read_text()
        if level in PINNED:
            level_text = clock_pins_only(level_text, PINNED[level], cells)
        if level == "lawdq_bit":
            level_text, count = re.subn(rf"(?m)^(X\w+ .*) {DEMUX}$", rf"\1 {DEMUX_FRONT}", level_text)
            if count != 4:
                raise ngspice.SimulationError(f"the bit slice has {count} {DEMUX}, expected 4")
            level_text = demux_front(cells) + "\n" + level_text
        if level == "lawdq_strobe":
            level_text, count = re.subn(rf"(?m)^(Xgate .*) {GATE}$", rf"\1 {COUNTERLESS}", level_text)
            if count != 1:
                raise ngspice.SimulationError(f"the strobe slice has no single Xgate of {GATE}")
            level_text = counterless_gate(cells) + "\n" + level_text
        text = text.replace(include, level_text)
    kept = text.splitlines()

    preamble = PATH_SETTLE
    edges = [preamble + index * UI for index in range(PATH_BITS + 2)]
    strobe = [high * (index % 2 == 0) for index in range(len(edges))]
    data = [high * bit for bit in path_pattern()]
    stop = preamble + PATH_BITS * UI + PATH_TAIL
    kept += [
        "",
        "* drivers always on, the neighbours quiet",
        "Venable drive_en 0 {vdd}",
        "Vdrive0 source0 0 0",
        "Vdrive2 source2 0 0",
        f"Vdrive1 source1 0 PWL({decks.pwl(edges[:PATH_BITS], [0.0] + data)})",
        f"Vdrivet sourcet 0 PWL({decks.pwl(edges, [0.0] + strobe)})",
        f"Vdrivec sourcec 0 PWL({decks.pwl(edges, [high] + [high - level for level in strobe])})",
        "",
        "* gate opened in the static preamble; a 64-bit burst keeps it open past the record",
        f"Vgate_en gate_en 0 PWL({decks.pwl([preamble - 0.6e-9], [0.0, vdd])})",
        *decks.logic_inputs([f"bl{bit}" for bit in range(4)], decks.code_bits(7, 4), vdd),
        ".ic v(vmid)={vdd/2}",
        "* 1 nA and 100 uV take about a fifth of the Newton iterations off and move each delay by less than 0.05 ps",
        ".options abstol=1n vntol=100u",
        f".save {' '.join(PATH_PROBES)}",
        f".tran 1p {stop * 1e9:.3f}n 0 5p uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata path.txt {' '.join(PATH_PROBES)}", ".endc",
    ]
    return "\n".join(kept), preamble


def strobe_delays(time, pads, clk_e, clk_eb, vdd, start, skipped=PATH_SKIPPED, tau=0.0):
    """Mean delay from a rising crossing of the strobe pads' first-order response of `tau` to
    rising clk_e, and from a falling one to rising clk_eb. Crossings from `start` on pair in
    order with the clock's rising edges after the first of them; the first `skipped` of both
    senses are left out."""
    crossing, sense = measure.crossings(time, measure.first_order(time, pads, tau), 0.0)
    chosen = crossing >= start
    crossing, sense = crossing[chosen], sense[chosen]
    if crossing.size < skipped + 8:
        raise ValueError(f"{crossing.size} strobe pad crossings from the first preamble edge on")
    found = {}
    for name, clock, direction in (("strobe_delay_rise_ps", clk_e, 1), ("strobe_delay_fall_ps", clk_eb, -1)):
        pad_times = crossing[sense == direction]
        edges, _ = measure.crossings(time, clock, vdd / 2, direction=1)
        edges = edges[edges > pad_times[0]]
        count = min(pad_times.size, edges.size)
        delays = (edges[:count] - pad_times[:count])[skipped // 2:]
        if delays.size < 4:
            raise ValueError(f"{delays.size} clock edges for {name}, need 4")
        if np.ptp(delays) > UI / 4:
            raise ValueError(f"{name} spreads over {np.ptp(delays) * 1e12:.1f} ps, so the clock edges do not"
                             " follow the pad crossings one for one")
        found[name] = float(np.mean(delays)) * 1e12
    return found


def path_figures(wave, vdd, start, skipped=PATH_SKIPPED):
    """The receiver's first-order time constant and the pad-to-clock delays at mid codes.

    dq_d's crossings are paired one for one with the data pad's crossings from the first preamble
    edge on. The time constant is the one whose response at the pad best explains dq_d's timing;
    the delays then run from that response's vref crossing to dq_d, by direction. rx_dqs takes
    the same time constant, since the strobe's clock pattern has no intersymbol interference to
    fit its own from.
    """
    time = wave["time"]
    outputs, senses = measure.crossings(time, wave["v(dq_d)"] - wave["v(dq_db)"], 0.0)
    chosen = outputs >= start
    outputs, senses = outputs[chosen], senses[chosen]
    transitions = int(np.count_nonzero(np.diff(np.concatenate([[0], path_pattern()]))))
    if outputs.size != transitions:
        raise ValueError(f"{outputs.size} dq_d crossings for {transitions} transitions of the pattern")
    tau, rise, fall, residual = measure.fit_first_order(time, wave["v(pad1)"], wave["v(vref)"], outputs, senses,
                                                        PATH_TAUS, skipped, after=start)
    return {"rx_tau_ps": tau * 1e12, "data_delay_rise_ps": rise * 1e12, "data_delay_fall_ps": fall * 1e12,
            "path_residual_ps": residual * 1e12,
            **strobe_delays(time, wave["v(padp)"] - wave["v(padn)"], wave["v(clk_e)"], wave["v(clk_eb)"], vdd,
                            start, skipped, tau)}


def delay_tables(corner):
    mean, rise, fall = delay_table(corner)
    return {"dly_table_ps": mean, "dly_rise_table_ps": rise, "dly_fall_table_ps": fall}


def pad_paths(corner, loads):
    deck, start = path_deck(corner, loads)
    ngspice.run(corner, "path", deck)
    wave = measure.read_wrdata(corner.folder / "path" / "path.txt", PATH_PROBES)
    return path_figures(wave, corner.vdd, start)


# rx_dqs's duty against its trim code, behind the lane's strobe channel

# Codes 0 and both ends must be among them (duty_curve); the rest are interpolated.
DUTY_CODES = (0, -31, -24, -16, -8, 8, 16, 24, 31)
DUTY_SETTLE = 0.6e-9
DUTY_SPAN = 0.8e-9
DUTY_SETTLED = 0.3e-9


def duty_deck(corner):
    """rx_dqs behind the lane's strobe drivers, channel lines, pads and ODT, loaded by the gate's
    inputs, with its trim stepped through DUTY_CODES. The current trim moves the threshold as well as
    the edges' slew, and a threshold's share of the duty goes as one over the pads' slope, so the
    pads must cross as the lane's do (about a third of a bare 30 ps ramp's slope at tt)."""
    vdd, high = corner.vdd, corner.params["vddq"]
    stop = DUTY_SETTLE + len(DUTY_CODES) * DUTY_SPAN
    edges = list(np.arange(0.1e-9, stop, UI))
    strobe = [high * (index % 2 == 0) for index in range(len(edges))]
    starts = [DUTY_SETTLE + position * DUTY_SPAN for position in range(len(DUTY_CODES))]
    lines = [
        f".include {decks.ROOT}/channel/lawdq_channel.sp",
        "Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Vss vss 0 0",
        "",
        "* the lane's strobe drivers (40 ohm, 30 ps edges, 200 fF), lines, pads and ODT",
        f"Vdrivet sourcet 0 PWL({decks.pwl(edges, [0.0] + strobe)})",
        f"Vdrivec sourcec 0 PWL({decks.pwl(edges, [high] + [high - level for level in strobe])})",
    ]
    for rail, pad in (("t", "padp"), ("c", "padn")):
        lines += [f"Rdrive{rail} source{rail} dram{rail} 40", f"Cdram{rail} dram{rail} 0 200f",
                  f"Xstrobe_{rail} dram{rail} {pad} 0 lawdq_ch1", f"Cpad_{pad} {pad} 0 200f",
                  f"Rodt_{pad} {pad} 0 {{60*rscale}}"]
    lines += ["", "* enable and trim code through kit inverters, the code stepped at each span's start"]
    lines += decks.logic_inputs(["en"], [1], vdd)
    bits = [decks.magnitude_bits(code, 6) for code in DUTY_CODES]
    for bit in range(6):
        levels = [0.0 if code_bits[bit] else vdd for code_bits in bits]
        lines += [f"Vst{bit} st{bit}_n 0 PWL({decks.pwl(starts[1:], levels)})",
                  f"Xst{bit} vss vbench st{bit}_n st{bit} INVx1_ASAP7_75t_R"]
    lines += [
        "",
        "Xrx padp padn en st0 st1 st2 st3 st4 st5 rx_out rx_outb vdd vss lawdq_rx_dqs",
        "* the strobe gate's inputs, closed, as rx_dqs's load in the lane",
        "Xgate rx_out rx_outb vss vss vss vss vss gate_out gate_outb vdd vss lawdq_dqs_gate",
        "Cw1 rx_out vss {cwire*cscale}", "Cw2 rx_outb vss {cwire*cscale}",
        ".options klu abstol=1n vntol=100u rshunt=1e11 cshunt=1e-17",
        ".save v(padp) v(padn) v(rx_out)",
        # the lane's largest step: against 2 ps it moves the duty by 0.2 ps at code 0 and by up to 1 ps at
        # the ends at tt
        f".tran 1p {stop * 1e9:.4f}n 0 5p uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata duty.txt v(padp) v(padn) v(rx_out)", ".endc",
    ]
    return "\n".join(lines), starts


def duty_delays(time, padp, padn, output, vdd, starts):
    """Rising less falling delay of output at each code, in ps, from the last two pads' crossings of
    each sense that lie DUTY_SETTLED or more after the code's step and a UI or more before the next.
    A code at which the output no longer toggles reads one UI, with the sign of the missing edge."""
    pads, pad_senses = measure.crossings(time, padp - padn, 0.0)
    outs, out_senses = measure.crossings(time, output, vdd / 2)
    found = {}
    for code, start in zip(DUTY_CODES, starts):
        chosen = {1: [], -1: []}
        for at, sense in zip(pads, pad_senses):
            if start + DUTY_SETTLED <= at < start + DUTY_SPAN - UI:
                chosen[int(sense)].append(at)
        window = (outs >= start + DUTY_SETTLED) & (outs < start + DUTY_SPAN - UI)
        if not np.any(window):
            # Past the strobe's swing the output stops: its pulse width has reached zero, which a
            # rising less falling delay of one UI stands for (stuck low: +UI, stuck high: -UI).
            level = np.interp(start + DUTY_SPAN - UI, time, output)
            found[f"dqs_duty_{'m' if code < 0 else 'p'}{abs(code)}_ps"] = (UI if level < vdd / 2 else -UI) * 1e12
            continue
        delays = {}
        for sense, times in chosen.items():
            if len(times) < 2:
                raise ValueError(f"code {code}: {len(times)} pads' crossings of sense {sense:+d} in the measured window")
            delays[sense] = []
            for at in times[-2:]:
                # at the trim's ends one delay may pass the other edge's, so the output edge of the
                # same sense is taken, within one strobe half period and a half
                later = np.flatnonzero((outs > at) & (out_senses == sense))
                if later.size == 0 or outs[later[0]] - at > 1.5 * UI:
                    raise ValueError(f"code {code}: no rx_dqs edge of the same sense within {1.5 * UI * 1e12:.0f} ps"
                                     f" of the pads' crossing at {at:.4g} s")
                delays[sense].append(outs[later[0]] - at)
        found[f"dqs_duty_{'m' if code < 0 else 'p'}{abs(code)}_ps"] = (np.mean(delays[1]) - np.mean(delays[-1])) * 1e12
    return found


def strobe_duty(corner):
    deck, starts = duty_deck(corner)
    ngspice.run(corner, "duty", deck)
    wave = measure.read_wrdata(corner.folder / "duty" / "duty.txt", ["v(padp)", "v(padn)", "v(rx_out)"])
    found = duty_delays(wave["time"], wave["v(padp)"], wave["v(padn)"], wave["v(rx_out)"], corner.vdd, starts)
    return {"dqs_duty_ps": duty_curve(found, "dqs_", 31)}


# the whole file

def pulses(corner):
    victim, xtalk, strobe, step = channel_pulses(corner)
    return {"pulse_step_ps": step, "pulse_victim_v": victim, "pulse_xtalk_v": xtalk, "pulse_strobe_v": strobe}


# CPU seconds of each block run: its ngspice process and its own Python thread
CPU_S = {}


def report(line):
    print(line, flush=True)


def run_blocks(corner):
    """Every block run of the corner, at most WORKERS at once; the first failure raises."""
    loads = decks.fanout_loads(corner)
    jobs = {
        "rx": lambda: receivers(corner),
        "sampler": lambda: sampler(corner),
        "dly": lambda: delay_tables(corner),
        "path": lambda: pad_paths(corner, loads),
        "qdly": lambda: quadrature_table(corner),
        "pulses": lambda: pulses(corner),
        "duty": lambda: strobe_duty(corner),
        **mismatch.jobs(corner),
    }
    rank = {name: position for position, name in enumerate(LONGEST_FIRST)}
    jobs = dict(sorted(jobs.items(), key=lambda item: rank.get(item[0], len(rank))))
    values = {}

    def timed(name, job):
        report(f"block run {name} started")
        spice, python = ngspice.thread_cpu_s(), time.thread_time()
        found = job()
        spice, python = ngspice.thread_cpu_s() - spice, time.thread_time() - python
        CPU_S[name] = spice + python
        report(f"block run {name} done, {spice + python:.1f} s CPU (ngspice {spice:.1f} s, Python {python:.1f} s)")
        return found

    # after a failure the runs not yet started are dropped; those running are let finish
    started = os.times()
    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(timed, name, job): name for name, job in jobs.items()}
        for future in as_completed(futures):
            if future.cancelled():
                continue
            try:
                values[futures[future]] = future.result()
            except (ngspice.SimulationError, ValueError, OSError) as error:
                report(f"block run {futures[future]} failed")
                failures.append(f"{futures[future]}: {error}")
                for other in futures:
                    other.cancel()
    spent = os.times()
    total = sum(spent[:4]) - sum(started[:4])
    report(f"block runs: {total:.1f} s CPU in all ({sum(CPU_S.values()):.1f} s in the runs themselves)")
    if failures:
        raise ngspice.SimulationError("; ".join(failures))
    return values


def write_parameters(corner, seed=None, draws=mismatch.DRAWS):
    """Run the corner's blocks, draw the byte's mismatch and write the parameter file; returns its path."""
    return write_results(corner, run_blocks(corner), seed, draws)


def write_results(corner, results, seed=None, draws=mismatch.DRAWS, notes=()):
    """The parameter file from the block runs' results, into the corner's folder; returns its path."""
    values = {"corner": corner.name, "vdd_v": corner.vdd, "vref_v": corner.params["vref"], "jitter_ps": JITTER_PS}
    for name in ("dly", "rx", "sampler", "path", "qdly", "pulses", "duty"):
        values |= {key: value for key, value in results[name].items() if key in NAMES}
    sensitivities = mismatch.sensitivities(results)
    values["rx_trim_mv"] = oriented(values["rx_trim_mv"], sensitivities["lawdq_rx_dq"].trim_direction)
    values["dqs_trim_mv"] = oriented(values["dqs_trim_mv"], sensitivities["lawdq_rx_dqs"].trim_direction)
    values["sa_trim_mv"] = oriented(values["sa_trim_mv"], sensitivities["lawdq_sa"].trim_direction)
    byte = mismatch.draw_byte(sensitivities, values["sa_slope_v_per_ps"], corner.seed if seed is None else seed, draws,
                              timing=mismatch.timings(results))
    values |= byte.rows | {"draws": draws}
    notes = [*notes, f"lawdq model parameters at {corner.name}",
             "trims are threshold shifts in mV, positive raising the threshold; codes between those the"
             " benches measure are interpolated",
             "dqs_duty_ps: rx_dqs out's rising less falling delay in ps from the pads' crossing, behind the lane's"
             f" strobe channel, at codes {' '.join(map(str, sorted(DUTY_CODES)))}, interpolated between them",
             f"data and strobe delays at codes {MID}, from the pad-to-clock run; rx_tau_ps fitted to dq_d's"
             f" timing there, largest residual {results['path']['path_residual_ps']:.2f} ps",
             f"qdly copy output slope {results['qdly']['clock_slope_v_per_ps'] * 1e3:.4g} mV/ps"
             f" against sa_slope_v_per_ps {values['sa_slope_v_per_ps'] * 1e3:.4g} mV/ps"]
    notes += [f"{cell}: {', '.join(f'{device} {slope:+.3f}' for device, slope in zip(found.devices, found.mv_per_mv))}"
              f" mV/mV, {found.baseline_mv:+.2f} mV at code 0" for cell, found in sensitivities.items()]
    path = corner.folder / PARAMETERS
    path.write_text(format_parameters(values, notes=notes + byte.notes))
    read_parameters(path)
    return path


def main():
    corner = ngspice.Corner()
    path = write_parameters(corner)
    print(f"parameters = {path}")
    for name, seconds in CPU_S.items():
        print(f"{name}_cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"block runs failed: {error}", file=sys.stderr)
        sys.exit(1)
