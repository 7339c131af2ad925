#!/usr/bin/env python3
"""Timing and energy budgets of the read path from a parameter file and the train bench's figures."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lawdq.blocks import read_parameters  # noqa: E402
from lawdq.prbs import prbs  # noqa: E402

UI_PS = 100.0
BITS = 508
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# the lane's patterns: victim, lower and upper neighbour
PATTERNS = ((7, 0x7F), (9, 0x1FF), (11, 0x5A5))


def read_figures(paths):
    """The 'name = number' lines of the train bench's output; a garbled number raises ValueError."""
    found = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
            if not np.isfinite(value):
                raise ValueError(f"{path}: {match[1]} is not finite")
            found[match[1].lower()] = value
    return found


# channel

def pad_wave(victim, xtalk, step_ps, streams):
    """Victim pad voltage for the given bit streams by superposition of the 1-UI pulses."""
    per_bit = int(round(UI_PS / step_ps))
    if abs(per_bit * step_ps - UI_PS) > 1e-9 or per_bit < 2:
        raise ValueError(f"the pulse step {step_ps} ps does not divide the UI")
    length = len(streams[0]) * per_bit + victim.size
    wave = np.zeros(length)
    for stream, pulse in zip(streams, (victim, xtalk, xtalk)):
        impulses = np.zeros(length - pulse.size + 1)
        impulses[::per_bit][:len(stream)] = stream
        wave += np.convolve(impulses, pulse)[:length]
    return wave


def crossing_spread_ps(values, bits=BITS):
    """Peak-to-peak spread of the victim's vref crossings about their bit boundaries, over the lane's patterns."""
    step, victim, xtalk = values["pulse_step_ps"], values["pulse_victim_v"], values["pulse_xtalk_v"]
    streams = [prbs(order, bits, state).astype(float) for order, state in PATTERNS]
    wave = pad_wave(victim, xtalk, step, streams)
    level = values["vref_v"]
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    times = (index + (level - wave[index]) / (wave[index + 1] - wave[index])) * step

    # keep transitions after the first pulse response has filled in, each against its own boundary
    delay = float(np.argmax(victim)) * step - UI_PS / 2
    usable = (times > victim.size * step) & (times < (bits - 2) * UI_PS)
    offsets = wrapped(times[usable] - delay)
    offsets = wrapped(offsets - np.median(offsets))
    if offsets.size < 20:
        raise ValueError(f"{offsets.size} pad crossings, too few for a spread")
    return float(np.ptp(offsets))


def wrapped(offsets):
    return (offsets + UI_PS / 2) % UI_PS - UI_PS / 2


def largest_step(table, around, width=4):
    low, high = max(around - width, 0), min(around + width, len(table) - 1)
    return float(np.max(np.abs(np.diff(table[low:high + 1]))))


# budgets

def copy_mismatch_ps(errors):
    """3 sigma over the draws of the working qdly copy's error against the lock, None when nothing is drawn.

    The lock puts the two master copies in series from clk_e onto clk_eb, so 2 qdly + e0 + e1 is half
    a strobe period and clk_q lands at a quarter period plus e2 - (e0 + e1) / 2 (clk_qb with e3).
    The worse of the two rails is taken.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != 4:
        raise ValueError(f"draw_qdly_error_ps needs 4 values a draw, got shape {errors.shape}")
    if not np.any(errors):
        return None
    lock = (errors[:, 0] + errors[:, 1]) / 2
    return 3 * max(float(np.std(errors[:, 2] - lock)), float(np.std(errors[:, 3] - lock)))


def timing(values, figures):
    """Rows of (item, budget, figure or None, note)."""
    rows = []
    spread = crossing_spread_ps(values)
    rows.append(("crossing spread at the pad, ISI and crosstalk", "<= 35 ps", spread,
                 "pulse superposition, lane patterns"))

    eye = figures.get("eye_ps")
    if eye is None:
        rows.append(("added by rx, gate and dly", "<= 10 ps", None, "needs the model's eye_ps"))
    else:
        rows.append(("added by rx, gate and dly", "<= 10 ps", (UI_PS - eye) - spread,
                     "sampler-input spread less pad spread"))
    rows.append(("eye width at the sampler input", ">= 55 ps design, 45 ps limit", eye, "model eye_ps"))
    skew = figures.get("residual_skew_ps")
    rows.append(("residual skew after training, peak-to-peak", "<= 3 ps design, 4 ps limit", skew,
                 "model residual_skew_ps"))

    # sampling-point error, item by item
    middle = len(values["dly_table_ps"]) // 2
    strobe_step = largest_step(values["dly_table_ps"], middle)
    lock = int(np.argmin(np.abs(2 * values["qdly_table_ps"] - UI_PS)))
    qdly_step = largest_step(values["qdly_table_ps"], lock, 1)
    # one rx_dqs trim step of duty, shared by the two phases that the strobe loop centres
    dcd = largest_step(values["dqs_duty_ps"], len(values["dqs_duty_ps"]) // 2, 1) / 2
    copies = copy_mismatch_ps(values["draw_qdly_error_ps"])
    parts = [("strobe code, one step", strobe_step), ("qdly lock, one step", qdly_step),
             ("strobe DCD after the rx_dqs trim, one step", dcd), ("qdly copy mismatch, 3 sigma", copies)]
    for name, value in parts:
        note = "no matched devices drawn in lawdq_qdly" if value is None else "parameter file"
        rows.append((f"  {name}", "", value, note))
    known = [value for _, value in parts if value is not None]
    sampling = figures.get("sampling_error_ps")
    if sampling is not None:
        rows.append(("sampling-point error", "<= 7 ps", sampling, "train bench sampling_error_ps"))
    elif len(known) == len(parts):
        sampling = sum(known)
        rows.append(("sampling-point error", "<= 7 ps", sampling, "sum of the items"))
    else:
        rows.append(("sampling-point error", "<= 7 ps", None,
                     f"items incomplete; the known ones add up to {sum(known):.2f} ps"))

    aperture = abs(values["sa_aperture_rise_ps"] - values["sa_aperture_fall_ps"])
    trim_step = largest_step(values["sa_trim_mv"], len(values["sa_trim_mv"]) // 2, 1)
    residual = trim_step / 2 * 1e-3 / values["sa_slope_v_per_ps"]
    rows.append(("sampler aperture and set-up", "<= 5 ps", aperture + residual,
                 "rise-fall aperture difference and half a trim step over the slope"))

    if eye is None or skew is None or sampling is None:
        rows.append(("margin each side of the sampling point", ">= 9 ps at a 45 ps eye", None,
                     "needs eye_ps, residual_skew_ps and the sampling-point error"))
    else:
        for width, note in ((45.0, "at a 45 ps eye"), (eye, "at the model's eye")):
            margin = width / 2 - skew / 2 - sampling - (aperture + residual)
            rows.append(("margin each side of the sampling point", ">= 9 ps at a 45 ps eye", margin, note))
    return rows


GBPS = 10.0
ENERGY = (("rx_dq", 0.20), ("dly and dummies", 0.08), ("4 samplers", 0.04), ("4 demuxes", 0.05),
          ("strobe path / 8", 0.08))


def energy(figures):
    """Energy rows; only the receiver's own supply and the lane's total are printed by a bench."""
    rows = []
    for item, budget in ENERGY:
        power = next((figures[name] for name in ("rx_power_uw", "dq_power_uw") if name in figures), None)
        if item == "rx_dq" and power is not None:
            rows.append((item, f"{budget:.2f} pJ/b", power * 1e-6 / (GBPS * 1e9) * 1e12, "rx bench supply power"))
        else:
            rows.append((item, f"{budget:.2f} pJ/b", None, "no bench prints this block's own supply"))
    total = figures.get("energy_pj")
    rows.append(("total at tt", "0.45 pJ/b, limit 0.6", total, "energy_pj" if total is not None else "no energy_pj figure"))
    return rows


def table(title, rows, unit):
    lines = [title, f"{'item':<52} {'budget':<30} {'figure':>10}  source"]
    for item, budget, value, note in rows:
        shown = "no figure" if value is None else f"{value:.2f} {unit}"
        lines.append(f"{item:<52} {budget:<30} {shown:>10}  {note}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="the model parameter file of one corner")
    parser.add_argument("figures", nargs="*", help="the train bench's printed output")
    options = parser.parse_args(arguments)
    values = read_parameters(options.parameters)
    figures = read_figures(options.figures)
    print(f"corner {values['corner']}")
    print(table("timing", timing(values, figures), "ps"))
    print()
    print(table("energy at typical, receiver supply", energy(figures), "pJ/b"))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
