"""Run ngspice decks for the command benches, with the corner's header and the cells."""

import os
import re
import subprocess
import threading
from pathlib import Path

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"^\s*undefined parameter|unable to open|too (few|many) parameters|no such command")


# CPU seconds (user and system) of each run's ngspice process, by run folder, and by thread
CPU_S = {}
_THREAD = threading.local()


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that the sign-off tool hands a command bench, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.process = environ["SIGNOFF_PROCESS"]
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None
        self.seed = int(environ.get("SIGNOFF_SEED") or 1)
        self.params = {key[8:].lower(): float(value) for key, value in environ.items()
                       if key[8:].lower() in ("rscale", "cscale", "cwire", "vddq", "vref")}


def kit_cells(names, have=""):
    """The kit's own text of the standard cells named, less those already in have."""
    text = KIT_NETLIST.read_text(errors="replace")
    parts = re.split(r"(?i)\n(?=\.subckt\s)", "\n" + text)
    found = []
    for name in names:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", have):
            continue
        own = [part for part in parts if re.match(rf"(?i)\.subckt\s+(PM_)?{name}(%\S+)?\s", part)]
        if not own:
            raise SimulationError(f"the kit has no cell {name}")
        found += [re.sub(r"(?is)\n\.ends.*", "\n.ends", part.strip()) for part in own]
    # BSIM-CMG through OSDI wants N devices, sized by fins alone
    text = "\n".join(found)
    text = re.sub(r"(?im)^M(\S+)(.*?)\s+w=\S+", r"NM\1\2", text)
    return text


def run(corner, name, body):
    """Simulate one deck in its own folder and return the log text; an error in the log raises."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT + [f"osdi {KIT_NETLIST.parents[1]}/models/osdi/bsimcmg.osdi"]) + "\n")
    cells = corner.netlist.read_text()
    deck = folder / f"{name}.sp"
    named = sorted(set(re.findall(r"(?i)\b(\w+_ASAP7_75t_R)\b", body)) | {"INVx1_ASAP7_75t_R"})
    deck.write_text("\n".join([f"* {name} at {corner.name}", corner.header.read_text(), cells,
                               kit_cells(named, cells), body, ".end", ""]))
    path = folder / f"{name}.log"
    with open(path, "w") as output:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        # wait4 on the child's own pid gives its rusage alone, even with other runs in other threads
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    CPU_S[name] = usage.ru_utime + usage.ru_stime
    _THREAD.cpu_s = thread_cpu_s() + CPU_S[name]
    log = path.read_text(errors="replace")
    bad = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if child.returncode or bad:
        raise SimulationError(f"ngspice failed in {path}: {(bad or [child.returncode])[:3]}")
    return log


def thread_cpu_s():
    """CPU seconds of the ngspice runs made so far by the calling thread."""
    return getattr(_THREAD, "cpu_s", 0.0)


def values(log):
    """The 'name = number' lines of a log, the last of each name."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found
