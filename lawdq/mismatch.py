"""Threshold mismatch: each block's sensitivity to its matched devices at the corner, and the byte's draws."""

import re
from dataclasses import dataclass, field

import numpy as np

from . import measure, ngspice

SIGMA_MV = 15.0
DRAWS = 16
BITS = 8
SKEW_PS = 15.0
STEP_MV = 10.0

RECEIVERS = ("lawdq_rx_dq", "lawdq_rx_dqs")
SAMPLER = "lawdq_sa"
UNDRAWN = ("lawdq_qdly", "lawdq_clkbuf", "lawdq_dly", "lawdq_dqs_gate")
SAMPLERS = ("q", "qb", "e", "eb")

# receivers: a slow triangle on the pad; the output stage has a weak latch, so a threshold is
# the mean of the rising and falling crossings, which also takes out the receiver's delay
SWEEP_MV = 60.0
RAMP = 0.6e-9
RAMP_STEP = 5e-12

# samplers: a bisection on the input, one clock edge a step
SEARCH_MV = 60.0
SEARCH_STEPS = 10

# At ss_cold a decision on a tenth of a millivolt is not resolved 80 ps after the clock, and
# reading it then biased the latch devices' sensitivities tenfold, so each step runs to 300 ps
# and an output pair that is still apart by less than half the supply fails the run. A 3 ps
# step limit gives the same thresholds as 1 ps there, at a third of the time.
SEARCH_STOP = 300e-12
SEARCH_STEP = 3e-12

# a small trim code shows which way the trim moves the threshold and stays inside both searches
TRIM_CODE = 3


@dataclass
class Sensitivity:
    cell: str
    devices: list
    mv_per_mv: np.ndarray
    baseline_mv: float
    trim_direction: float


@dataclass
class Byte:
    rows: dict
    notes: list = field(default_factory=list)


def subckt(text, cell):
    """Port names and the dvt_* parameters of a cell, in the order the netlist gives them."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", text + "\n")
    if not match:
        raise ngspice.SimulationError(f"the netlist has no cell {cell}")
    words = match[1].replace("\n+", " ").split()
    ports = [word for word in words if "=" not in word]
    devices = [word.split("=")[0] for word in words if word.lower().startswith("dvt_")]
    return ports, devices


def matched_devices(text):
    """Every cell of the netlist that has dvt_* parameters, with them."""
    found = {}
    for cell in re.findall(r"(?im)^\.subckt\s+(\S+)", text):
        _, devices = subckt(text, cell)
        if devices:
            found[cell] = devices
    return found


def trim_ports(ports, code):
    """Sign-magnitude levels of the t0..tN ports for a signed code, the top port the sign."""
    trims = sorted((port for port in ports if re.fullmatch(r"t\d+", port)), key=lambda port: int(port[1:]))
    if not trims:
        raise ngspice.SimulationError("the cell has no trim ports t0..tN")
    magnitude = abs(code)
    if magnitude >= 2 ** (len(trims) - 1):
        raise ValueError(f"code {code} does not fit {len(trims)} trim bits")
    levels = {port: "one" if (magnitude >> index) & 1 else "zero" for index, port in enumerate(trims[:-1])}
    levels[trims[-1]] = "one" if code < 0 else "zero"
    return levels


def instance(name, cell, ports, nets, parameters=None):
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise ngspice.SimulationError(f"no bench net for port {', '.join(unknown)} of {cell}")
    line = f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}"
    return line + "".join(f" {key}={value:.6g}" for key, value in (parameters or {}).items())


def copies(devices):
    """The copies of a sensitivity run: as drawn at zero, one for each device at +STEP_MV, and one at TRIM_CODE."""
    runs = [("zero", 0, {})]
    runs += [(device, 0, {device: STEP_MV * 1e-3}) for device in devices]
    runs.append(("trim", TRIM_CODE, {}))
    return runs


# receivers

def receiver_deck(text, cell, vref):
    ports, devices = subckt(text, cell)
    runs = copies(devices)
    lines = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        "Rsweep sweep pad 40",
        "Vvref vref_source 0 {vref}", "Rvref vref_source vref 1k",
        "Von on_n 0 0", "Xon vss vdd on_n one INVx1_ASAP7_75t_R",
        "Voff off_n 0 {vdd}", "Xoff vss vdd off_n zero INVx1_ASAP7_75t_R",
    ]
    outputs = []
    for index, (name, code, parameters) in enumerate(runs):
        nets = {"pad": "pad", "padp": "pad", "vref": "vref", "padn": "vref", "en": "one", "vdd": "vdd", "vss": "vss",
                "out": f"out{index}", "outb": f"outb{index}"}
        nets |= trim_ports(ports, code)
        lines.append(instance(f"copy{index}", cell, ports, nets, parameters))
        outputs.append(f"v(out{index})")
    low, high = vref - SWEEP_MV * 1e-3, vref + SWEEP_MV * 1e-3
    lines += [
        f"Vsweep sweep 0 PWL(0 {low:.6g} {RAMP * 1e9:g}n {high:.6g} {2 * RAMP * 1e9:g}n {low:.6g})",
        f".tran {RAMP_STEP * 1e12:g}p {2 * RAMP * 1e9:g}n",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata sweep.txt v(pad) v(vref) " + " ".join(outputs),
        ".endc",
    ]
    return "\n".join(lines), runs, outputs


def threshold_mv(time, differential, output, half):
    """Input in mV where the output switches: the mean of its rising and falling mid-rail crossings."""
    found, senses = measure.crossings(time, output, half)
    if found.size != 2 or senses[0] == senses[1]:
        raise ValueError(f"the output crosses mid-rail {found.size} times in the triangle, expected 2")
    return float(np.mean(np.interp(found, time, differential))) * 1e3


def receiver_sensitivity(corner, cell):
    text = corner.netlist.read_text()
    deck, runs, outputs = receiver_deck(text, cell, corner.params["vref"])
    folder = f"mismatch_{cell}"
    ngspice.run(corner, folder, deck)
    wave = measure.read_wrdata(corner.folder / folder / "sweep.txt", ["v(pad)", "v(vref)", *outputs])
    thresholds = [threshold_mv(wave["time"], wave["v(pad)"] - wave["v(vref)"], wave[name], corner.vdd / 2)
                  for name in outputs]
    return sensitivity(cell, runs, thresholds)


def sensitivity(cell, runs, thresholds):
    """Sensitivities from the thresholds of the copies (zero, one per device, the trim code)."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size != len(runs) or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"{cell}: {thresholds.size} thresholds for {len(runs)} copies")
    base = thresholds[0]
    devices = [name for name, _, parameters in runs if parameters]
    slopes = (thresholds[1:-1] - base) / STEP_MV
    direction = float(np.sign(thresholds[-1] - base))
    if direction == 0:
        raise ValueError(f"{cell}: trim code {TRIM_CODE} does not move the threshold")
    return Sensitivity(cell, devices, slopes, float(base), direction)


# samplers

def sampler_deck(text, vdd):
    ports, devices = subckt(text, SAMPLER)
    runs = copies(devices)
    count = len(runs)
    lines = [
        "Vdd vdd 0 {vdd}", "Vss vss 0 0",
        "* one clock edge through kit inverters, sized for the copies it drives",
        "Vclk clock_source 0 pulse(0 {vdd} 50p 20p 20p 80p 200p)",
        "Xclock1 vss vdd clock_source clock_b INVx2_ASAP7_75t_R",
        "Xclock2 vss vdd clock_b clk INVx13_ASAP7_75t_R",
        "Von on_n 0 0", "Xon vss vdd on_n one INVx1_ASAP7_75t_R",
        "Voff off_n 0 {vdd}", "Xoff vss vdd off_n zero INVx1_ASAP7_75t_R",
        "Vmid common 0 {vdd/2}",
        ".param " + " ".join(f"input{index}=0" for index in range(count)),
    ]
    for index, (name, code, parameters) in enumerate(runs):
        lines += [f"Vp{index} p{index} 0 {{vdd/2+input{index}/2}}", f"Rp{index} p{index} inp{index} 1k",
                  f"Vn{index} n{index} 0 {{vdd/2-input{index}/2}}", f"Rn{index} n{index} inn{index} 1k"]
        nets = {"inp": f"inp{index}", "inn": f"inn{index}", "vmid": "common", "clk": "clk", "cal": "zero",
                "outp": f"outp{index}", "outn": f"outn{index}", "vdd": "vdd", "vss": "vss"}
        nets |= trim_ports(ports, code)
        lines += [instance(f"copy{index}", SAMPLER, ports, nets, parameters),
                  f"Xloadp{index} vss vdd outp{index} loadp{index} INVx1_ASAP7_75t_R",
                  f"Xloadn{index} vss vdd outn{index} loadn{index} INVx1_ASAP7_75t_R"]

    # bisection on every copy at once; outp high means the input lies above the threshold
    lines += [".control", f"let half = {vdd / 2:.6g}", "let unresolved = 0"]
    lines += [f"let low{index} = {-SEARCH_MV * 1e-3}\nlet high{index} = {SEARCH_MV * 1e-3}" for index in range(count)]
    lines.append(f"repeat {SEARCH_STEPS}")
    for index in range(count):
        lines += [f"let middle = (low{index} + high{index}) / 2", "set middle = \"$&middle\"",
                  f"alterparam input{index} = $middle"]
    lines += ["reset", f"tran {SEARCH_STEP * 1e12:g}p {SEARCH_STOP * 1e12:g}p uic"]
    for index in range(count):
        lines += [f"let middle = (low{index} + high{index}) / 2",
                  f"let decision = v(outp{index})[length(v(outp{index})) - 1]",
                  f"let other = v(outn{index})[length(v(outn{index})) - 1]",
                  "if abs(decision - other) < half", "let unresolved = unresolved + 1", "end",
                  "if decision > half", f"let high{index} = middle", "else", f"let low{index} = middle", "end"]
    lines.append("end")
    lines += [f"let threshold = (low{index} + high{index}) * 500\necho \"threshold{index}_mv = $&threshold\""
              for index in range(count)]
    lines.append("echo \"unresolved = $&unresolved\"")
    lines.append(".endc")
    return "\n".join(lines), runs


def sampler_sensitivity(corner):
    deck, runs = sampler_deck(corner.netlist.read_text(), corner.vdd)
    found = ngspice.values(ngspice.run(corner, f"mismatch_{SAMPLER}", deck))
    if found.get("unresolved") != 0:
        raise ngspice.SimulationError(f"{SAMPLER}: {found.get('unresolved', 'an unknown number of')} decisions"
                                      f" not resolved {SEARCH_STOP * 1e12:g} ps into the sensitivity run")
    thresholds = []
    for index in range(len(runs)):
        name = f"threshold{index}_mv"
        if name not in found:
            raise ngspice.SimulationError(f"the sampler sensitivity run printed no {name}")
        if abs(found[name]) > SEARCH_MV * (1 - 2.0 ** (1 - SEARCH_STEPS)):
            raise ngspice.SimulationError(f"{SAMPLER} copy {runs[index][0]}: threshold at the end of the search")
        thresholds.append(found[name])
    return sensitivity(SAMPLER, runs, thresholds)


def jobs(corner):
    """The sensitivity runs, for the block runner; a cell with matched devices and no run fails."""
    cells = matched_devices(corner.netlist.read_text())
    unmeasured = [cell for cell in cells if cell not in (*RECEIVERS, SAMPLER)]
    if unmeasured:
        raise ngspice.SimulationError(f"no sensitivity run for the matched devices of {', '.join(unmeasured)}")
    missing = [cell for cell in (*RECEIVERS, SAMPLER) if cell not in cells]
    if missing:
        raise ngspice.SimulationError(f"{', '.join(missing)} has no dvt_* parameters")
    found = {f"sensitivity_{cell}": (lambda cell=cell: receiver_sensitivity(corner, cell)) for cell in RECEIVERS}
    found[f"sensitivity_{SAMPLER}"] = lambda: sampler_sensitivity(corner)
    return found


def sensitivities(results):
    return {cell: results[f"sensitivity_{cell}"] for cell in (*RECEIVERS, SAMPLER)}


# draws

def units():
    """The byte's instances with matched devices, in a fixed order that fixes their seeds."""
    names = [(f"bit{bit}.rx_dq", "lawdq_rx_dq") for bit in range(BITS)]
    names += [(f"bit{bit}.sa_{phase}", SAMPLER) for bit in range(BITS) for phase in SAMPLERS]
    names += [("strobe.rx_dqs", "lawdq_rx_dqs"), ("strobe.detector", SAMPLER)]
    return names


def threshold_shifts(devices, seed, draw, unit):
    """ΔVt in mV of one instance's devices for one draw, normal with SIGMA_MV, from its own seed."""
    index = [name for name, _ in units()].index(unit)
    return np.random.default_rng([seed, draw, index]).normal(0.0, SIGMA_MV, len(devices))


def skews(seed, draw):
    """Far-end skew of the 8 bits in ps: uniform in +-SKEW_PS, mean removed, scaled back to +-SKEW_PS
    when the removal pushed one past it."""
    values = np.random.default_rng([seed, draw, len(units())]).uniform(-SKEW_PS, SKEW_PS, BITS)
    values -= values.mean()
    largest = np.max(np.abs(values))
    return values * SKEW_PS / largest if largest > SKEW_PS else values


def offset_mv(found, shifts):
    return found.baseline_mv + float(np.dot(found.mv_per_mv, shifts))


def draw_byte(found, slope_v_per_ps, seed, draws=DRAWS):
    """The draw_* rows of the parameter file.

    The detector's offset is turned into time with the sampler's input slope, the figure the
    model uses to turn it back, so its cal sign and trim see the offset in mV that was drawn.
    """
    if not slope_v_per_ps > 0:
        raise ValueError("the slope must be positive")
    rows = {name: [] for name in ("draw_skew_ps", "draw_rx_offset_mv", "draw_dqs_offset_mv", "draw_sa_offset_mv",
                                  "draw_pd_offset_ps", "draw_qdly_error_ps", "draw_clock_error_ps")}
    for draw in range(draws):
        def offset(unit, cell):
            return offset_mv(found[cell], threshold_shifts(found[cell].devices, seed, draw, unit))
        rows["draw_skew_ps"].append(skews(seed, draw))
        rows["draw_rx_offset_mv"].append([offset(f"bit{bit}.rx_dq", "lawdq_rx_dq") for bit in range(BITS)])
        rows["draw_dqs_offset_mv"].append([offset("strobe.rx_dqs", "lawdq_rx_dqs")])
        rows["draw_sa_offset_mv"].append([offset(f"bit{bit}.sa_{phase}", SAMPLER)
                                          for bit in range(BITS) for phase in SAMPLERS])
        rows["draw_pd_offset_ps"].append([offset("strobe.detector", SAMPLER) * 1e-3 / slope_v_per_ps])
        rows["draw_qdly_error_ps"].append([0.0, 0.0, 0.0])
        rows["draw_clock_error_ps"].append([0.0, 0.0])
    notes = [
        f"mismatch: {draws} draws, seed {seed}, dVt normal with sigma {SIGMA_MV:g} mV a device;"
        f" skew uniform in +-{SKEW_PS:g} ps, mean removed",
        "offsets are threshold shifts in mV (positive: the input must rise further to read 1),"
        " the code-0 offset of the cell included",
        "draw_pd_offset_ps is the detector's offset over sa_slope_v_per_ps",
        f"draw_qdly_error_ps and draw_clock_error_ps are 0: {', '.join(UNDRAWN)} have no dvt_* parameters",
    ]
    return Byte({name: np.array(value) for name, value in rows.items()}, notes)


def lane_draw(devices, seed, draw, bit):
    """ΔVt in V of every matched device of one bit and the strobe slice, as subcircuit parameters."""
    found = {"rx_dq": dict(zip(devices["lawdq_rx_dq"], threshold_shifts(devices["lawdq_rx_dq"], seed, draw,
                                                                      f"bit{bit}.rx_dq") * 1e-3))}
    for phase in SAMPLERS:
        shifts = threshold_shifts(devices[SAMPLER], seed, draw, f"bit{bit}.sa_{phase}")
        found[f"sa_{phase}"] = dict(zip(devices[SAMPLER], shifts * 1e-3))
    found["rx_dqs"] = dict(zip(devices["lawdq_rx_dqs"],
                               threshold_shifts(devices["lawdq_rx_dqs"], seed, draw, "strobe.rx_dqs") * 1e-3))
    found["detector"] = dict(zip(devices[SAMPLER], threshold_shifts(devices[SAMPLER], seed, draw,
                                                                    "strobe.detector") * 1e-3))
    return found
