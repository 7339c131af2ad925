"""Bench logic: the RTL's reset test in Icarus and its closed-loop bench around the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import train

ROOT = Path(__file__).resolve().parents[1]
TT_PARAMETERS = ROOT / "tests" / "cases" / "lawdq_model_tt.txt"


class BenchError(RuntimeError):
    pass


def run(command, folder, log_name):
    """Run a command in folder, keep its output in a log, and return it."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / log_name).write_text(log)
    return done.returncode, log


def figure(log, name):
    """The last 'name = integer' line of a log; a missing one fails."""
    found = re.findall(rf"(?m)^{name} = (-?\d+)\s*$", log)
    if not found:
        raise BenchError(f"no '{name} = ' line in the output")
    return int(found[-1])


def rtl_sources():
    packages = sorted((ROOT / "rtl").glob("*_pkg.sv"))
    modules = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path not in packages)
    if not modules:
        raise BenchError("rtl/ holds no SystemVerilog")
    return [str(path) for path in packages + modules]


def reset_test(folder):
    """Outputs of lawdq_top still unknown after reset, from the Icarus reset test."""
    image = folder / "reset.vvp"
    status, log = run(["iverilog", "-g2012", "-o", str(image), *rtl_sources(),
                       str(ROOT / "rtl" / "tb" / "lawdq_reset_tb.sv")], folder, "reset_build.log")
    if status:
        raise BenchError(f"the reset test did not compile: {log.strip()[:400]}")
    status, log = run(["vvp", "-n", str(image)], folder, "reset.log")
    if status:
        raise BenchError(f"the reset test failed to finish: {log.strip()[-400:]}")
    return figure(log, "reset_x")


def closed_loop(folder):
    """Failed cases of the logic bench, the logic and the C training closed around the model."""
    try:
        bench = train.build_model(folder / "model", "lawdq_bench")
    except train.TrainingError as error:
        raise BenchError(str(error)) from None
    # the bench exits 1 when a case fails; only a missing count makes the run void
    _, log = run([str(bench), str(TT_PARAMETERS)], folder, "logic_bench.log")
    return figure(log, "failures"), log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    reset_x = reset_test(folder)
    failures, log = closed_loop(folder)
    for line in log.splitlines():
        if re.match(r"^case \S+: ", line):
            print(line)
    print(f"reset_x = {reset_x}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
