"""Bench train: block runs at the corner, then the logic and the C training on the model over fixed-seed draws."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import blocks, ngspice

ROOT = Path(__file__).resolve().parents[1]
DRAWS = 16
# Sign-off runs one training at a time; make lane runs several, each a process of its own.
JOBS = int(os.environ.get("LAWDQ_TRAIN_JOBS", "1"))
VALUE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$")
SUMMARY = ("train_us", "residual_skew_ps", "resume_ns", "eye_ps", "railed_trims", "railed_codes", "mean_code")


class TrainingError(RuntimeError):
    pass


def cpu_s():
    """CPU seconds of this process and of every child it has waited for."""
    spent = os.times()
    return spent.user + spent.system + spent.children_user + spent.children_system


@contextmanager
def stage(name):
    """Print a stage's start and its end with the CPU seconds it took, children included."""
    print(f"stage {name}: start", flush=True)
    before = cpu_s()
    yield
    print(f"stage {name}: end, {cpu_s() - before:.1f} CPU s", flush=True)


def lane_bit(parameters, draw):
    """The bit whose skew is largest in magnitude in a draw, and the skews of every bit (ps)."""
    skews = np.array(blocks.read_parameters(parameters)["draw_skew_ps"][draw], dtype=float)
    if skews.size == 0 or not np.all(np.isfinite(skews)):
        raise ValueError(f"draw {draw} has no finite skew for every bit")
    return int(np.argmax(np.abs(skews))), skews


def build_model(folder, program="lawdq_train"):
    """One program of the Verilator model with the logic and the C code, built from source into folder."""
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "model" / "Makefile"), f"OUT={folder}",
                           f"-j{os.environ.get('LAWDQ_BUILD_JOBS', '2')}", str(folder / program)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder.parent / "model_build.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise TrainingError(f"the model did not build: {(done.stdout + done.stderr).strip()[-400:]}")
    return folder / program


def parse(log):
    """Figures, codes and the per-bit table of one training run's output."""
    figures = {}
    for line in log.splitlines():
        match = VALUE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    table = [line for line in log.splitlines()
             if re.match(r"^\s*(bit  code|\d+\s+\d+\s|strobe_code \d)", line)]
    return figures, table


def train_draw(binary, parameters, draw, folder, options=(), name=None):
    """One draw's training; a run that prints no verdict is a failed run, not a result."""
    done = subprocess.run([str(binary), str(parameters), str(draw), *options], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    name = name or f"train_draw{draw}"
    (folder / f"{name}.log").write_text(log)
    figures, table = parse(log)
    if "assertions_failed" not in figures:
        raise TrainingError(f"draw {draw}: the training run ended without its verdict (exit {done.returncode});"
                            f" see {folder / f'{name}.log'}")
    errors = [line.strip() for line in log.splitlines() if line.startswith(("training error", "assertion failed"))]
    return {"draw": draw, "figures": figures, "table": table, "errors": errors, "status": done.returncode}


def codes(result, bit):
    """The trained codes and trims that the transistor lane takes for one bit."""
    found = result["figures"]
    names = {"bit": f"bit{bit}_code", "rx_trim": f"bit{bit}_rx_trim", "tq": f"bit{bit}_sa_trim_q",
             "tqb": f"bit{bit}_sa_trim_qb", "te": f"bit{bit}_sa_trim_e", "teb": f"bit{bit}_sa_trim_eb",
             "strobe": "strobe_code", "qdly": "qdly_code", "dqs_trim": "dqs_trim", "pd_trim": "pd_trim"}
    missing = [name for name in names.values() if name not in found]
    if missing:
        raise TrainingError(f"draw {result['draw']} printed no {', '.join(missing)}")
    return {key: int(found[name]) for key, name in names.items()}


def front(corner, draws=DRAWS):
    """Parameters from this corner's block runs, then training of every draw; returns (parameters, results).

    Each draw's model eye is taken on the bit that the lane would run for that draw.
    """
    with stage("block runs"):
        parameters = blocks.write_parameters(corner, draws=draws)
    folder = corner.folder / "train"
    folder.mkdir(parents=True, exist_ok=True)
    with stage("model build"):
        binary = build_model(folder / "model")

    def one(draw):
        return train_draw(binary, parameters, draw, folder, ["--eye-bit", str(lane_bit(parameters, draw)[0])])

    with stage(f"training of {draws} draws"), ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, range(draws)))
    return parameters, results


# the delay line's range case: draw 0 with one bit 23 ps after the mean of the byte
LATE_BIT = 0
LATE_BIT_PS = 23.0
# the training program prints skews to 1 fs
PLACED_WITHIN_PS = 0.005


def range_case(corner):
    """Training of draw 0 with bit LATE_BIT placed LATE_BIT_PS after the byte's mean skew (15 ps of
    skew and 8 ps of path mismatch)."""
    folder = corner.folder / "train"
    return train_draw(folder / "model" / "lawdq_train", corner.folder / blocks.PARAMETERS, 0, folder,
                      ["--late-bit", str(LATE_BIT)], "range_case")


def range_case_distance(parameters, result):
    """The late bit's skew less the mean of all eight after placing it (ps), from the draw's skews in
    the parameter file and the skew that the training program gave the bit."""
    placed = result["figures"].get("late_bit_skew_ps")
    if placed is None:
        raise TrainingError("the range case printed no late_bit_skew_ps")
    skews = np.array(blocks.read_parameters(parameters)["draw_skew_ps"][result["draw"]], dtype=float)
    skews[LATE_BIT] = placed
    return float(placed - skews.mean())


def report_range_case(parameters, result):
    """Print the range case's figures; a failed training, a code at a rail or a misplaced bit fails it."""
    figures = result["figures"]
    distance = range_case_distance(parameters, result)
    printed = figures.get("late_bit_distance_ps", float("nan"))
    misplaced = not (abs(distance - LATE_BIT_PS) <= PLACED_WITHIN_PS and abs(printed - distance) <= PLACED_WITHIN_PS)
    failed = bool(result["status"] or result["errors"]) or misplaced
    notes = result["errors"] + ([f"placed {distance:.3f} ps from the mean (program: {printed:.3f} ps)"]
                                if misplaced else [])
    print(f"range_case: bit {LATE_BIT} at {figures['late_bit_skew_ps']:g} ps, code "
          f"{figures.get(f'bit{LATE_BIT}_code', float('nan')):g}, "
          + ("; ".join(notes) or ("failed, exit " + str(result["status"]) if failed else "trained")))
    print(f"range_case_distance_ps = {distance:.3f}")
    print(f"range_case_bit_code = {figures.get(f'bit{LATE_BIT}_code', float('nan')):g}")
    print(f"range_case_failed = {int(failed)}")
    return not failed


# trim rails of the sign-magnitude codes: rx_dq and rx_dqs, then the samplers and the qdly detector
RX_TRIM_RAIL = 31
SA_TRIM_RAIL = 15
SAMPLERS = ("q", "qb", "e", "eb")


def trim_names(bits=8):
    """Every trim of a trained byte as the training program prints it, by kind, with its rail."""
    return {"rx_dq": ([f"bit{bit}_rx_trim" for bit in range(bits)], RX_TRIM_RAIL),
            "rx_dqs": (["dqs_trim"], RX_TRIM_RAIL),
            "sampler": ([f"bit{bit}_sa_trim_{sampler}" for bit in range(bits) for sampler in SAMPLERS], SA_TRIM_RAIL),
            "detector": (["pd_trim"], SA_TRIM_RAIL)}


def railed_trims(results):
    """Trims at either rail over the draws, by kind, and the number of trims looked at.

    A draw that printed not all of its trims, or whose own railed_trims count disagrees with
    the printed trims, is named in `unread`, since its trims cannot be counted.
    """
    railed = {kind: 0 for kind in trim_names()}
    counted, unread = 0, []
    for result in results:
        figures = result["figures"]
        names = [name for names, _ in trim_names().values() for name in names]
        if any(name not in figures for name in names):
            unread.append(result["draw"])
            continue
        found = {kind: sum(abs(int(figures[name])) == rail for name in names)
                 for kind, (names, rail) in trim_names().items()}
        if "railed_trims" in figures and int(figures["railed_trims"]) != sum(found.values()):
            unread.append(result["draw"])
            continue
        for kind, count in found.items():
            railed[kind] += count
        counted += len(names)
    return {"railed": railed, "counted": counted, "unread": unread}


def worst(results):
    """The draw with the largest residual skew, the one the lane runs."""
    return max(results, key=lambda result: result["figures"].get("residual_skew_ps", float("inf")))


def report(results):
    """Print the worst draw's table and the figures over every draw; failed draws fail the bench."""
    failed = [result for result in results if result["status"] or result["errors"]]
    for result in failed:
        print(f"draw {result['draw']} failed: {'; '.join(result['errors']) or 'exit ' + str(result['status'])}")
    chosen = worst(results)
    print(f"per-bit table of draw {chosen['draw']}, the largest residual skew:")
    for line in chosen["table"]:
        print(line)
    for result in results:
        figures = result["figures"]
        print(f"draw{result['draw']}_summary: " + ", ".join(
            f"{name} {figures[name]:g}" for name in SUMMARY if name in figures))

    trims = railed_trims(results)
    railed = trims["railed"]
    print(f"railed trims {sum(railed.values())} of {trims['counted']}: " + ", ".join(
        f"{kind} {count}" for kind, count in railed.items())
          + (f"; draws {', '.join(map(str, trims['unread']))} not counted, their trims unread" if trims["unread"] else ""))

    figures = {
        "residual_skew_ps": max(result["figures"].get("residual_skew_ps", float("nan")) for result in results),
        "train_us": max(result["figures"].get("train_us", float("nan")) for result in results),
        "resume_ns": max(result["figures"].get("resume_ns", float("nan")) for result in results),
        "railed_trims": sum(railed.values()),
        "trims_counted": trims["counted"],
        "trims_unread_draws": len(trims["unread"]),
        "failed_draws": len(failed),
        "draws": len(results),
        "worst_draw": chosen["draw"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return not failed and not trims["unread"]


def main():
    corner = ngspice.Corner()
    started = cpu_s()
    parameters, results = front(corner)
    passed = report(results)
    with stage("range case"):
        result = range_case(corner)
    passed &= report_range_case(parameters, result)
    print(f"cpu_s = {cpu_s() - started:.1f}")
    if not passed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TrainingError, ValueError) as error:
        print(f"train failed: {error}", file=sys.stderr)
        sys.exit(1)
