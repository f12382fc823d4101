"""Tests of the trim procedure (trim/procedure.py): the specification's three, plus a sweep whose
minimum sits at an edge and a set with one unbracketed code (DR8). Inputs are in tests/cases/, made by
tests/cases/make_cases.py."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from trim.procedure import SweepError, find_notch, load_sweep, pick_code, trim, worst  # noqa: E402
import make_cases  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def law(f16):
    """Notch against code when the notch is proportional to the OTA current I_lsb (58 + code)."""
    return lambda code: f16 * (58 + code) / 74.0


def synthetic_measure(f16, drop=()):
    """measure(code) that sweeps the synthetic elliptic response around the expected notch and finds
    it with the procedure; codes in drop get a sweep that misses their notch."""
    fl = law(f16)

    def measure(code):
        fn = fl(code)
        if code in drop:
            f, m = make_cases.sweep(fn, fn * 1.05, fn * 1.6)
        else:
            f, m = make_cases.sweep(fn, fn * 0.6, fn * 1.6)
        return find_notch(f, m)[0]
    return measure


def test_known_notch_frequency():
    f, m = load_sweep(case("elliptic_48p7.csv"))
    fn, hmin = find_notch(f, m)
    assert abs(fn / 48.7 - 1) < 0.0005          # the 0.05% budget of architecture section 4
    assert hmin < 0.02                          # about -35 dB against the 0 dB DC gain at Q = 150


def test_known_notch_returns_right_code():
    # f16 = 43.0 Hz: code c gives 43 (58 + c) / 74. For 50 Hz: 58 + c = 86.05, so code 28 (49.973 Hz,
    # -0.054%) beats code 29 (50.554 Hz, +1.11%), worked by hand.
    res = trim(synthetic_measure(43.0), 50.0)
    assert res["code"] == 28
    assert abs(res["notch_hz"] - 43.0 * 86 / 74) / 50.0 < 0.0005
    assert abs(res["err_pct"] - (-0.054)) < 0.05
    # 60 Hz target from a fast part, f16 = 69.0 Hz: 58 + c = 64.35 -> code 6 (69*64/74 = 59.676,
    # -0.54%) against code 7 (60.608, +1.01%)
    res = trim(synthetic_measure(69.0), 60.0)
    assert res["code"] == 6
    assert len(res["candidates"]) <= 9          # bisection: about 8 AC runs a range (DR11)


def test_candidates_in_both_orders_give_same_worst():
    fl = law(44.4)
    cands = {c: fl(c) for c in (0, 7, 16, 22, 23, 24, 31)}
    forward = dict(sorted(cands.items()))
    backward = dict(sorted(cands.items(), reverse=True))
    assert pick_code(forward, 50.0) == pick_code(backward, 50.0)
    assert worst(forward.values(), 50.0) == worst(backward.values(), 50.0)
    # an exact tie goes to the lower code whatever the order
    tie = {3: 49.0, 9: 51.0}
    assert pick_code(tie, 50.0)[0] == 3
    assert pick_code(dict(reversed(list(tie.items()))), 50.0)[0] == 3


def test_truncated_sweep_fails():
    f, m = load_sweep(case("truncated.csv"))
    with pytest.raises(SweepError, match="truncated"):
        find_notch(f, m)


def test_garbled_sweep_fails():
    with pytest.raises(SweepError, match="garbled"):
        load_sweep(case("garbled.csv"))


def test_unsorted_and_nonfinite_sweeps_fail():
    f, m = load_sweep(case("unsorted.csv"))
    with pytest.raises(SweepError, match="increasing"):
        find_notch(f, m)
    f, m = load_sweep(case("elliptic_48p7.csv"))
    m = m.copy()
    m[50] = np.nan
    with pytest.raises(SweepError, match="non-finite"):
        find_notch(f, m)


def test_minimum_at_edge_fails():
    f, m = load_sweep(case("edge_min.csv"))
    with pytest.raises(SweepError, match="edge"):
        find_notch(f, m)


def test_unbracketed_code_is_dropped_not_the_trim():
    # code 16 is the first bisection step; its sweep misses its notch
    res = trim(synthetic_measure(43.0, drop=(16,)), 50.0)
    assert 16 in res["dropped"] and "edge" in res["dropped"][16]
    assert res["code"] == 28
