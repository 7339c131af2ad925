import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "sampler.sp"

# full ranges of the search and its resolution in ten runs
FULL = {"shift": (-40e-12, 40e-12), "offset": (-0.15, 0.15)}
FULL_RUNS = 10

# thresholds of the searches at tt and at the corners' extremes (data shift in s, offset in V)
ANSWERS = {"r": -5.44e-12, "f": -5.54e-12, "m15": -0.1058, "m8": -0.0694, "m7": -0.0630, "m1": -0.0070,
           "m0": -0.0009, "p0": 0.0009, "p1": 0.0085, "p7": 0.0609, "p8": 0.0674, "p15": 0.1043}
CORNERS = {"m15": (-0.1197, -0.0957), "p15": (0.0945, 0.1191)}


def searches(text):
    """Starting brackets and run count of the deck's bisection, and the ends its stuck check names."""
    head = text.split("\nrepeat ", 1)
    runs = int(re.match(r"(\d+)", head[1])[1])
    brackets = {}
    for name, value in re.findall(r"(?m)^set (rlo|rhi|flo|fhi|lo_\w+|hi_\w+) = (\S+)$", head[0]):
        if name in ("rlo", "rhi", "flo", "fhi"):
            search, end = name[0], name[1:]
        else:
            end, search = name.split("_")
        brackets.setdefault(search, {})[end] = float(value)
    checked = {}
    for name, value in re.findall(r"\(\$(rlo|rhi|flo|fhi|lo_\w+|hi_\w+) eq (\S+)\)", text):
        checked[name] = float(value)
    return runs, brackets, checked


def bisect(low, high, answer, runs):
    """Final bracket of a bisection on the sign of answer - middle."""
    for _ in range(runs):
        middle = (low + high) / 2
        if answer > middle:
            low = middle
        else:
            high = middle
    return low, high


def full_range(search):
    return FULL["shift"] if search in ("r", "f") else FULL["offset"]


def test_every_search_has_a_checked_bracket():
    runs, brackets, checked = searches(DECK.read_text())
    assert set(brackets) == set(ANSWERS)
    for search, ends in brackets.items():
        names = ("rlo", "rhi") if search == "r" else ("flo", "fhi") if search == "f" else (f"lo_{search}", f"hi_{search}")
        assert checked[names[0]] == ends["lo"] and checked[names[1]] == ends["hi"], search


def test_brackets_end_on_the_cells_of_the_full_search():
    runs, brackets, _ = searches(DECK.read_text())
    assert runs < FULL_RUNS
    for search, ends in brackets.items():
        low, high = full_range(search)
        for answer in [ANSWERS[search], *CORNERS.get(search, ())]:
            assert ends["lo"] < answer < ends["hi"], search
            assert bisect(ends["lo"], ends["hi"], answer, runs) == pytest.approx(
                bisect(low, high, answer, FULL_RUNS), abs=(high - low) * 1e-9), search


def test_a_threshold_outside_its_bracket_leaves_an_end_unmoved():
    runs, brackets, _ = searches(DECK.read_text())
    ends = brackets["p8"]
    low, high = bisect(ends["lo"], ends["hi"], ends["hi"] + 0.01, runs)
    assert high == ends["hi"] and low > ends["lo"]
    low, high = bisect(ends["lo"], ends["hi"], ends["lo"] - 0.01, runs)
    assert low == ends["lo"] and high < ends["hi"]


def test_a_garbled_deck_has_no_search():
    with pytest.raises((IndexError, TypeError)):
        searches("* sampler\n.tran 1p 600p uic\n")
