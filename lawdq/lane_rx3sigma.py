"""The lane with a 3-sigma receiver draw on the lane bit, run outside sign-off."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, decks, lane, measure, mismatch, ngspice, train

SIGMAS = 3.0
RECEIVER = "lawdq_rx_dq"
COPY = "parameters_rx3sigma.txt"

# the rerun sensitivity must give the parameter file's drawn offset, written to six digits
AGREEMENT_MV = 0.01


def receiver_shifts(found, sigmas=SIGMAS):
    """ΔVt in mV of a receiver's devices that moves its offset by `sigmas` of its spread.

    Every device moves along its own sensitivity, which is the most likely draw for a given
    offset. The offset's spread is SIGMA_MV times the norm of the sensitivities, so the shifts
    are sigmas * SIGMA_MV times the unit vector of the sensitivities.
    """
    slopes = np.asarray(found.mv_per_mv, dtype=float)
    if slopes.ndim != 1 or slopes.size != len(found.devices) or slopes.size == 0:
        raise ValueError(f"{found.cell}: {slopes.size} sensitivities for {len(found.devices)} devices")
    if not np.all(np.isfinite(slopes)):
        raise ValueError(f"{found.cell}: a sensitivity is not finite")
    norm = float(np.linalg.norm(slopes))
    if norm == 0:
        raise ValueError(f"{found.cell}: the offset moves with no device")
    return sigmas * mismatch.SIGMA_MV * slopes / norm


def offset_spread_mv(found):
    """One sigma of the receiver's offset over its drawn devices."""
    return mismatch.SIGMA_MV * float(np.linalg.norm(np.asarray(found.mv_per_mv, dtype=float)))


def shifted_parameters(source, target, draw, bit, offset):
    """Copy a parameter file with one draw's receiver offset of one bit replaced; returns the drawn offset."""
    values = blocks.read_parameters(source)
    rows = np.array(values["draw_rx_offset_mv"], dtype=float)
    if not (0 <= draw < rows.shape[0] and 0 <= bit < rows.shape[1]):
        raise ValueError(f"{source} has no receiver offset for draw {draw}, bit {bit}")
    if not np.isfinite(offset):
        raise ValueError(f"the receiver offset {offset} is not finite")
    drawn = float(rows[draw, bit])
    rows[draw, bit] = offset
    values["draw_rx_offset_mv"] = rows
    notes = [line.lstrip("#").strip() for line in Path(source).read_text().splitlines() if line.startswith("#")]
    notes.append(f"draw {draw}, bit {bit}: receiver offset {drawn:+.3f} mV replaced by {offset:+.3f} mV,"
                 f" a {SIGMAS:g}-sigma draw")
    Path(target).write_text(blocks.format_parameters(values, notes))
    blocks.read_parameters(target)
    return drawn


def duty_distortion_ps(offsets, rising):
    """Mean crossing time of the rising transitions less that of the falling ones (ps)."""
    offsets = np.asarray(offsets, dtype=float)
    rising = np.asarray(rising)
    if offsets.ndim != 1 or rising.shape != offsets.shape:
        raise ValueError(f"{offsets.size} crossings for {rising.size} transitions")
    if rising.dtype != bool:
        raise ValueError("the transitions' directions must be given as booleans")
    if rising.all() or not rising.any():
        raise ValueError("the data need rising and falling transitions")
    return float(np.mean(offsets[rising]) - np.mean(offsets[~rising]))


def lane_duty_distortion(wave, sent, vdd, lengths=decks.BITS):
    """dq_d's duty distortion over the lane's bursts, each transition timed as the lane's eye times it."""
    offsets, rising, used = [], [], 0
    for burst, edges in zip(decks.bursts(lengths), lane.burst_edges(wave, vdd, lengths)):
        bits = np.asarray(sent[used:used + burst["bits"]], dtype=np.int8)
        used += burst["bits"]
        offsets += list(lane.burst_offsets(wave, edges, bits, vdd))
        steps = np.diff(bits)
        rising += list(steps[steps != 0] > 0)
    return duty_distortion_ps(offsets, np.array(rising, dtype=bool))


def burst_crossings(wave, sent, vdd, lengths=decks.BITS):
    """dq_d's crossings inside the bursts' data and the data's transitions there, summed over the lane."""
    times, _ = measure.crossings(wave["time"], wave["v(dq_d)"], wave["v(dq_db)"])
    crossed = transitions = used = 0
    for burst, edges in zip(decks.bursts(lengths), lane.burst_edges(wave, vdd, lengths)):
        bits = np.asarray(sent[used:used + burst["bits"]], dtype=np.int8)
        used += burst["bits"]
        first = edges[4]
        crossed += int(np.count_nonzero((times >= first + decks.UI / 2) & (times <= first + (bits.size - 0.5) * decks.UI)))
        transitions += int(np.count_nonzero(np.diff(bits)))
    return crossed, transitions


def checked_bits(wave, sent, vdd, folder, lengths=decks.BITS):
    """Errors through the retimer and checker alone, for a lane whose eye cannot be measured."""
    frames = lane.demux_words(wave, vdd, lengths)
    words = folder / "replay_words.txt"
    lane.replay_file(words, frames)
    checked = lane.replay(folder, words, decks.SEEDS, lengths)
    unsettled = sum(lane.framed_bits(rows, burst["bits"])[2] for rows, burst in zip(frames, decks.bursts(lengths)))
    crossed, transitions = burst_crossings(wave, sent, vdd, lengths)
    return lane.bit_errors(checked, unsettled, lengths) | {"words": checked["words"], "unsettled_words": unsettled,
                                                           "dq_d_crossings": crossed, "transitions": transitions}


def lane_figures(wave, sent, vdd, folder):
    """The lane's figures and dq_d's duty distortion; where dq_d misses a transition, the checker's alone."""
    # the gate's close is printed first: an extra strobe edge through an open gate stops the analysis
    try:
        print("\n".join(lane.gate_close_lines(lane.gate_closes(wave, vdd))), flush=True)
    except ValueError as error:
        print(f"gate close not measured: {error}")
    try:
        found = lane.analyse(wave, sent, vdd, folder, decks.SEEDS)
    except ValueError as error:
        print(f"lane eye not measured: {error}")
        return checked_bits(wave, sent, vdd, folder), False
    found["edge_imbalance"] = measure.imbalance(found["early"], found["late"], found["transitions"])
    found["dcd_ps"] = lane_duty_distortion(wave, sent, vdd)
    return found, True


def receiver_sensitivity(corner, parameters, draw, bit):
    """rx_dq's sensitivities at the corner, checked against the parameter file's offset of the draw."""
    found = mismatch.receiver_sensitivity(corner, RECEIVER)
    shifts = mismatch.threshold_shifts(found.devices, corner.seed, draw, f"bit{bit}.rx_dq")
    expected = float(blocks.read_parameters(parameters)["draw_rx_offset_mv"][draw][bit])
    if abs(mismatch.offset_mv(found, shifts) - expected) > AGREEMENT_MV + 1e-5 * abs(expected):
        raise ngspice.SimulationError(f"the rerun sensitivity gives {mismatch.offset_mv(found, shifts):+.4f} mV for"
                                      f" draw {draw}, bit {bit}; the parameter file holds {expected:+.4f} mV")
    return found


def main():
    corner = ngspice.Corner()
    started = os.times()

    # the lane's front part: block runs, training of every draw, the draw and bit that the lane runs
    parameters, results = train.front(corner)
    if not train.report(results):
        raise RuntimeError("training failed on the model, so the lane has no draw to run")
    chosen = train.worst(results)
    draw = chosen["draw"]
    bit, skews = train.lane_bit(parameters, draw)
    drawn_codes = train.codes(chosen, bit)

    # the 3-sigma receiver on the lane bit
    found = receiver_sensitivity(corner, parameters, draw, bit)
    shifts = receiver_shifts(found)
    offset = mismatch.offset_mv(found, shifts)
    copy = corner.folder / COPY
    drawn_offset = shifted_parameters(parameters, copy, draw, bit, offset)

    # retrain that draw on the copy
    folder = corner.folder / "train"
    retrained = train.train_draw(folder / "model" / "lawdq_train", copy, draw, folder, ["--eye-bit", str(bit)],
                                 name=f"rx3sigma_draw{draw}")
    print(f"per-bit table of draw {draw} with the {SIGMAS:g}-sigma receiver on bit {bit}:")
    for line in retrained["table"]:
        print(line)
    failed = bool(retrained["status"] or retrained["errors"])
    for error in retrained["errors"] or ([f"exit {retrained['status']}"] if failed else []):
        print(f"retrained draw {draw} failed: {error}")
    codes = train.codes(retrained, bit) | {"vdd": corner.vdd, "vddq": corner.params["vddq"],
                                           "loads": decks.fanout_loads(corner)}

    # transistor lane with the draw, its receiver replaced by the 3-sigma shifts (V)
    devices = mismatch.matched_devices(corner.netlist.read_text())
    if sorted(devices[RECEIVER]) != sorted(found.devices):
        raise ngspice.SimulationError(f"{RECEIVER}'s devices differ between the netlist and the sensitivity run")
    draw_shifts = mismatch.lane_draw(devices, corner.seed, draw, bit)
    draw_shifts["rx_dq"] = {device: shift * 1e-3 for device, shift in zip(found.devices, shifts)}

    streams, around = lane.stimulus(skews, bit)
    deck, _ = decks.lane_deck(codes, streams, around, draw=draw_shifts)
    ngspice.run(corner, "lane", deck)
    wave = measure.read_wrdata(corner.folder / "lane" / "lane.txt", decks.PROBES)
    result, measured = lane_figures(wave, streams[1], corner.vdd, corner.folder / "lane")

    model = retrained["figures"]
    if "eye_ps" not in model or int(model.get("eye_bit", -1)) != bit:
        raise RuntimeError("the model printed no eye for the lane bit")
    trim_mv = float(blocks.read_parameters(copy)["rx_trim_mv"][codes["rx_trim"] + 31])
    model_dcd = {name: value for name, value in model.items() if "dcd" in name}

    spent = os.times()
    figures = {name: result[name] for name in ("errors", "bits", "missing_bits", "words", "unsettled_words")}
    if measured:
        figures |= {"eye_ps": result["eye_ps"], "model_eye_ps": model["eye_ps"],
                    "eye_error_pct": 100 * abs(model["eye_ps"] - result["eye_ps"]) / result["eye_ps"],
                    "energy_pj": result["energy_pj"], "dq_clk_offset_ps": result["offset_ps"],
                    "early": result["early"], "late": result["late"], "transitions": result["transitions"],
                    "edge_imbalance": result["edge_imbalance"]}
    else:
        figures |= {"model_eye_ps": model["eye_ps"], "dq_d_crossings": result["dq_d_crossings"],
                    "transitions": result["transitions"]}
    figures |= {
        "lane_draw": draw, "lane_bit": bit, "lane_skew_ps": float(skews[bit]),
        "bit_code": codes["bit"], "strobe_code": codes["strobe"], "qdly_code": codes["qdly"],
        "rx_trim": codes["rx_trim"], "dqs_trim": codes["dqs_trim"],
        "rx_offset_drawn_mv": drawn_offset, "rx_offset_3sigma_mv": offset,
        "rx_offset_sigma_mv": offset_spread_mv(found), "rx_offset_zero_mv": found.baseline_mv,
        "rx_trim_drawn": drawn_codes["rx_trim"], "rx_trim_mv": trim_mv, "rx_residual_mv": offset + trim_mv,
        **({"dcd_ps": result["dcd_ps"]} if measured else {}),
        "model_residual_skew_ps": model.get("residual_skew_ps", float("nan")),
        "model_railed_trims": int(model.get("railed_trims", -1)), "training_failed": int(failed),
        **{f"model_{name}": value for name, value in model_dcd.items()},
        "cpu_s": sum(spent[:4]) - sum(started[:4]),
    }
    if not model_dcd:
        print("the model prints no DCD, before or after trim")
    record = {"corner": corner.name, "draw": draw, "lane_bit": bit, "skews_ps": list(map(float, skews)),
              "rx_shifts_mv": dict(zip(found.devices, map(float, shifts))),
              "codes": {key: value for key, value in codes.items() if key != "loads"},
              "figures": figures, "training_table": retrained["table"]}
    (corner.folder / "lane_rx3sigma.json").write_text(json.dumps(record, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if failed or not measured:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, train.TrainingError, ValueError, RuntimeError) as error:
        print(f"lane_rx3sigma failed: {error}", file=sys.stderr)
        sys.exit(1)
