"""The channel bench on the committed netlist, held to the channel rows' limits.

The sign-off tool does not judge the channel rows because their deck has no supply (the
channel is nominal at every corner), so this test stands in for it and is listed on the
pending list with the reason.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_channel_bench_meets_the_channel_rows(tmp_path):
    deck = (ROOT / "benches" / "channel.sp").read_text()
    deck = deck.replace(".include channel/lawdq_channel.sp", f".include {ROOT}/channel/lawdq_channel.sp")
    deck = deck.replace(".control", ".param vddq=0.5\n.control", 1)
    (tmp_path / "channel.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    loss = float(re.search(r"(?m)^loss_db = (\S+)", done.stdout)[1])
    assert 5.0 <= loss <= 5.5

    check = subprocess.run([sys.executable, str(ROOT / "channel" / "pulse_check.py")], cwd=ROOT, capture_output=True,
                           text=True, timeout=120, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert check.returncode == 0, check.stderr
    error = float(re.search(r"(?m)^pulse_error_pct = (\S+)", check.stdout)[1])
    assert error <= 5.0
