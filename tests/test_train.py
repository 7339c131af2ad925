import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lawdq import train

CASES = Path(__file__).parent / "cases"
# the tt case with the strobe duty table that the model reads
MODEL_CASE = CASES / "lawdq_model_tt_duty.txt"


def with_skews(tmp_path, skews):
    """The model case's parameter file with draw 0's skews replaced."""
    lines = (MODEL_CASE).read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("draw_skew_ps "))
    lines[first] = "draw_skew_ps " + " ".join(f"{skew:g}" for skew in skews)
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lane_bit_takes_the_largest_magnitude(tmp_path):
    skews = [3.0, -14.0, 12.5, 0.5, -2.0, 9.0, -7.5, 1.0]
    bit, found = train.lane_bit(with_skews(tmp_path, skews), 0)
    assert bit == 1
    assert found[bit] == -14.0


def test_lane_bit_in_reverse_order(tmp_path):
    skews = [3.0, -14.0, 12.5, 0.5, -2.0, 9.0, -7.5, 1.0][::-1]
    bit, found = train.lane_bit(with_skews(tmp_path, skews), 0)
    assert bit == 6
    assert found[bit] == -14.0


def test_lane_bit_positive_largest(tmp_path):
    skews = [-11.0, 2.0, 14.0, -13.5, 0.0, 1.0, 5.0, -3.0]
    assert train.lane_bit(with_skews(tmp_path, skews), 0)[0] == 2


def test_lane_bit_of_the_model_case():
    # draw 0: bit 0 at -14.80 ps, bit 5 the latest at +11.64 ps
    bit, skews = train.lane_bit(MODEL_CASE, 0)
    assert bit == 0
    assert skews[0] == pytest.approx(-14.7959)


def test_lane_bit_garbled_skew_fails(tmp_path):
    path = with_skews(tmp_path, [3.0, -14.0, 12.5, 0.5, -2.0, 9.0, -7.5, 1.0])
    path.write_text(path.read_text().replace("-14 ", "-14x ", 1))
    with pytest.raises(ValueError):
        train.lane_bit(path, 0)


def placed(skews, bit=train.LATE_BIT, distance=train.LATE_BIT_PS):
    others = sum(skews) - skews[bit]
    return (len(skews) * distance + others) / (len(skews) - 1)


def range_result(skew, **more):
    return {"draw": 0, "figures": {"late_bit_skew_ps": skew, **more}, "errors": [], "status": 0}


def test_range_case_distance_from_the_mean():
    # draw 0 of the model case: the others sum to +14.80 ps, so bit 0 goes to +28.40 ps
    path = MODEL_CASE
    skews = list(train.lane_bit(path, 0)[1])
    skew = placed(skews)
    assert skew == pytest.approx(28.3994, abs=1e-3)
    assert train.range_case_distance(path, range_result(skew)) == pytest.approx(23.0, abs=1e-9)


def test_range_case_at_23_ps_absolute_fails(capsys):
    # +23 ps absolute leaves bit 0 at 18.28 ps from the mean of draw 0
    path = MODEL_CASE
    distance = train.range_case_distance(path, range_result(23.0))
    assert distance == pytest.approx(18.2755, abs=1e-3)
    assert not train.report_range_case(path, range_result(23.0, late_bit_distance_ps=distance, bit0_code=20))
    assert "range_case_failed = 1" in capsys.readouterr().out


def test_range_case_report(capsys):
    path = MODEL_CASE
    skew = placed(list(train.lane_bit(path, 0)[1]))
    assert train.report_range_case(path, range_result(round(skew, 3), late_bit_distance_ps=23.0, bit0_code=17))
    out = capsys.readouterr().out
    assert "range_case_distance_ps = 23.000" in out
    assert "range_case_bit_code = 17" in out
    assert "range_case_failed = 0" in out


def test_range_case_without_the_program_distance_fails(capsys):
    path = MODEL_CASE
    skew = placed(list(train.lane_bit(path, 0)[1]))
    assert not train.report_range_case(path, range_result(skew, bit0_code=17))
    assert "range_case_failed = 1" in capsys.readouterr().out


def test_range_case_without_the_skew_fails():
    with pytest.raises(train.TrainingError):
        train.range_case_distance(MODEL_CASE, {"draw": 0, "figures": {}})


def test_stage_counts_child_cpu(capsys):
    with train.stage("child"):
        subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "stage child: start"
    spent = float(lines[1].removeprefix("stage child: end, ").removesuffix(" CPU s"))
    assert spent >= 0.2
    assert np.isfinite(spent)


def test_front_keeps_draw_order_and_eye_bits(tmp_path, monkeypatch, capsys):
    path = MODEL_CASE
    seen = []

    def trained(binary, parameters, draw, folder, options=(), name=None):
        seen.append((draw, list(options)))
        return {"draw": draw, "figures": {}, "table": [], "errors": [], "status": 0}

    class Corner:
        folder = tmp_path

    monkeypatch.setattr(train.blocks, "write_parameters", lambda corner, draws: path)
    monkeypatch.setattr(train, "build_model", lambda folder: folder / "lawdq_train")
    monkeypatch.setattr(train, "train_draw", trained)
    monkeypatch.setattr(train, "JOBS", 4)
    parameters, results = train.front(Corner(), draws=16)
    assert parameters == path
    assert [result["draw"] for result in results] == list(range(16))
    # every draw's eye on the bit that the lane would run for it
    assert sorted(seen) == [(draw, ["--eye-bit", str(train.lane_bit(path, draw)[0])]) for draw in range(16)]
    assert dict(seen)[0] == ["--eye-bit", "0"]
    out = capsys.readouterr().out
    for name in ("block runs", "model build", "training of 16 draws"):
        assert f"stage {name}: start" in out and f"stage {name}: end, " in out


# railed trims over the draws

def trained_trims(draw, rx=0, dqs=0, sampler=0, pd=0, railed=None):
    figures = {f"bit{bit}_rx_trim": rx for bit in range(8)}
    figures |= {f"bit{bit}_sa_trim_{name}": sampler for bit in range(8) for name in train.SAMPLERS}
    figures |= {"dqs_trim": dqs, "pd_trim": pd}
    if railed is not None:
        figures["railed_trims"] = railed
    return {"draw": draw, "figures": figures, "table": [], "errors": [], "status": 0}


def test_railed_trims_counts_each_kind_at_both_rails():
    results = [trained_trims(0, rx=-31, railed=8), trained_trims(1, dqs=31, sampler=-15, pd=15, railed=34),
               trained_trims(2, rx=30, dqs=-30, sampler=14, pd=-14, railed=0)]
    found = train.railed_trims(results)
    assert found["railed"] == {"rx_dq": 8, "rx_dqs": 1, "sampler": 32, "detector": 1}
    assert found["counted"] == 3 * 42
    assert found["unread"] == []


def test_railed_trims_names_draws_it_cannot_read():
    missing = trained_trims(1)
    del missing["figures"]["bit3_sa_trim_eb"]
    disagreeing = trained_trims(2, rx=31, railed=0)
    found = train.railed_trims([trained_trims(0), missing, disagreeing])
    assert found["unread"] == [1, 2]
    assert found["counted"] == 42
    assert sum(found["railed"].values()) == 0


def test_report_prints_railed_trims_of_all_draws(capsys):
    results = [trained_trims(draw, rx=-31 if draw == 3 else 2, railed=8 if draw == 3 else 0) for draw in range(16)]
    for result in results:
        result["figures"] |= {"residual_skew_ps": 1.0, "train_us": 3.0, "resume_ns": 40.0}
    assert train.report(results)
    out = capsys.readouterr().out
    assert "railed trims 8 of 672: rx_dq 8, rx_dqs 0, sampler 0, detector 0" in out
    assert "railed_trims = 8" in out.splitlines()
    assert "trims_counted = 672" in out.splitlines()


def test_report_fails_when_trims_are_unread(capsys):
    results = [trained_trims(0), trained_trims(1)]
    del results[1]["figures"]["dqs_trim"]
    for result in results:
        result["figures"] |= {"residual_skew_ps": 1.0, "train_us": 3.0, "resume_ns": 40.0}
    assert not train.report(results)
    assert "draws 1 not counted" in capsys.readouterr().out
