"""Tests of the trim procedure (trim/procedure.py): the specification's three, a sweep whose minimum
sits at an edge and a set with one unbracketed code (DR8), and the refusals of DR23: coarse grids, twin
minima, code laws that fall or fold, non-finite figures. Inputs are in tests/cases/, made by
tests/cases/make_cases.py."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from trim.procedure import (BOUND_LIMIT_PCT, CodeLawError, SweepError, TrimError,  # noqa: E402
                            find_notch, fit_notch, load_sweep, pick_code, trim, worst)
import make_cases  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def load_law(name):
    table = {}
    with open(case(name)) as fh:
        lines = [ln.strip() for ln in fh if ln.strip() and not ln.startswith("#")]
    assert lines[0] == "code,notch_hz"
    for ln in lines[1:]:
        code, notch = ln.split(",")
        table[int(code)] = float(notch)
    return table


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


# the fit's error bound against the true minimum of |H| (make_cases.true_notch)
@pytest.mark.parametrize("name, fn", [("elliptic_48p7.csv", 48.7), ("grid_1000dec.csv", 59.676)])
def test_bench_grids_pass_with_a_bound_that_tracks_the_error(name, fn):
    f, m = load_sweep(case(name))
    notch = fit_notch(f, m)
    error_pct = 100.0 * abs(notch.freq_hz / make_cases.true_notch(fn) - 1)
    assert error_pct < 0.05
    assert notch.bound_pct <= BOUND_LIMIT_PCT
    # 2,000 a decade: error 0.0021%, bound 0.0024%; 1,000 a decade: 0.0083%, 0.0093%
    assert 0.75 < notch.bound_pct / error_pct < 1.5


@pytest.mark.parametrize("name", ["grid_lin_1hz.csv", "grid_100dec.csv"])
def test_coarse_grids_are_refused_by_the_bound(name):
    f, m = load_sweep(case(name))
    with pytest.raises(SweepError, match=r"too coarse.*error bound 0\.[6-8]\d*% exceeds 0\.025%"):
        fit_notch(f, m)
    # the bound is the fit's true error: 0.70% and 0.69% at 1 Hz, 0.88% and 0.82% at 100 a decade
    notch = fit_notch(f, m, bound_limit_pct=math.inf)
    error_pct = 100.0 * (notch.freq_hz / make_cases.true_notch(48.7) - 1)
    assert 0.44 < error_pct < 0.9
    assert 0.75 < notch.bound_pct / error_pct < 1.5


# twins: the depth tolerance at 2,000 a decade is about 1.5% of |H|^2; 0.8% is refused (half that
# tolerance would accept it) and 2.5% is resolved (twice the tolerance would refuse it)
@pytest.mark.parametrize("name", ["twin_equal.csv", "twin_52_deeper_0p8pct.csv"])
def test_twin_minima_are_refused(name):
    f, m = load_sweep(case(name))
    with pytest.raises(SweepError, match="twin minima"):
        find_notch(f, m)


@pytest.mark.parametrize("name, ratio, dip", [("twin_48_deeper_2p5pct.csv", 1.025, 0),
                                             ("twin_52_deeper_2p5pct.csv", 1 / 1.025, 1)])
def test_resolved_twins_give_the_deeper_notch(name, ratio, dip):
    f, m = load_sweep(case(name))
    notch = fit_notch(f, m)
    true_hz = make_cases.twin_depths(make_cases.twin_q(ratio))[dip][0]
    assert abs(notch.freq_hz - true_hz) < 2 * notch.bound_hz


# code laws: refused, never searched; the law without the fault is 45 (58 + code) / 74 Hz
@pytest.mark.parametrize("name, target, codes", [
    ("law_falling.csv", 50.0, (0, 31)),       # old pick: code 0 (+8.2%), where code 7 gives -0.27%
    ("law_fold.csv", 42.0, (16, 31)),         # old pick: code 31 (-1.5%), where code 11 gives -0.1%
    ("law_msb_short.csv", 43.0, (14, 16)),    # seen by the bisection on its way down
])
def test_code_law_not_rising_is_refused(name, target, codes):
    table = load_law(name)
    with pytest.raises(CodeLawError, match=rf"code {codes[0]} gives .* code {codes[1]} "):
        trim(lambda code: table[code], target)


def test_refused_sweep_drops_only_its_code_under_the_law_check():
    res = trim(synthetic_measure(43.0, drop=(0, 16)), 50.0)
    assert sorted(res["dropped"]) == [0, 16]
    assert res["code"] == 28


# non-finite figures
def test_nan_at_the_lowest_code_is_dropped_not_picked():
    # 62 (58 + code) / 74: code 1 gives 49.43 Hz (-1.13%), code 2 gives 50.27 Hz (+0.54%)
    table = load_law("law_nan_code0.csv")
    assert math.isnan(table[0])
    res = trim(lambda code: table[code], 50.0)
    assert res["code"] == 2
    assert "not a finite frequency" in res["dropped"][0]
    assert abs(res["err_pct"] - 0.541) < 0.005


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1.0])
def test_non_finite_figure_is_refused_in_any_order(bad):
    table = load_law("law_nan_code0.csv")
    table[0] = bad
    table[7] = None     # a code whose sweep was refused stays dropped
    forward = dict(sorted(table.items()))
    backward = dict(sorted(table.items(), reverse=True))
    messages = []
    for cands in (forward, backward):
        with pytest.raises(TrimError, match="code 0 is not a finite frequency") as picked:
            pick_code(cands, 50.0)
        messages.append(str(picked.value))
        with pytest.raises(TrimError, match="not a finite frequency") as judged:
            worst([f for f in cands.values() if f is not None], 50.0)
        messages.append(str(judged.value))
    assert messages[0] == messages[2] and messages[1] == messages[3]
    # without it, both orders agree on the pick and on the worst
    del forward[0], backward[0]
    assert pick_code(forward, 50.0) == pick_code(backward, 50.0)
    assert pick_code(forward, 50.0)[:2] == (2, table[2])
    finite = [f for f in forward.values() if f is not None]
    assert worst(finite, 50.0) == worst(reversed(finite), 50.0)
    assert abs(worst(finite, 50.0) - 100.0 * (62.0 * 89 / 74 / 50.0 - 1)) < 1e-6   # code 31, +49.1%


def write_sweep(path, fn, f1, f2):
    f, m = make_cases.sweep(fn, f1, f2)
    with open(path, "w") as fh:
        fh.write("freq_hz,mag\n")
        fh.writelines(f"{a:.9g},{b:.9g}\n" for a, b in zip(f, m))
    return str(path)


def run_pick(*arguments):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "trim", "pick.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def test_pick_command_picks_the_closest_code(tmp_path):
    # notches 48.61, 49.38 and 50.15 Hz at codes 5, 6 and 7: 50 Hz is 0.15 Hz from code 7
    fl = law(57.1)
    sweeps = [f"{code}={write_sweep(tmp_path / f'c{code}.csv', fl(code), 0.6 * fl(code), 1.6 * fl(code))}"
              for code in (7, 5, 6)]
    status, out = run_pick(50.0, *sweeps)
    assert status == 0, out
    assert "code 7: picked, notch 50.15" in out


def test_pick_command_drops_an_unbracketed_sweep_and_refuses_a_falling_law(tmp_path):
    fl = law(57.1)
    # codes 6 and 8 (49.38 and 50.92 Hz) bracket 50 Hz; code 7's sweep starts above its notch
    good = write_sweep(tmp_path / "good.csv", fl(6), 0.6 * fl(6), 1.6 * fl(6))
    short = write_sweep(tmp_path / "short.csv", fl(7), 1.05 * fl(7), 1.6 * fl(7))
    high = write_sweep(tmp_path / "high.csv", fl(8), 0.6 * fl(8), 1.6 * fl(8))
    status, out = run_pick(50.0, f"6={good}", f"7={short}", f"8={high}")
    assert status == 0, out
    assert "code 7: dropped" in out and "code 6: picked" in out

    low = write_sweep(tmp_path / "low.csv", fl(2), 0.6 * fl(2), 1.6 * fl(2))
    status, out = run_pick(50.0, f"6={good}", f"9={low}")
    assert status == 1, out
    assert "does not rise with code" in out


def test_pick_command_refuses_a_bad_command_line(tmp_path):
    assert run_pick(50.0)[0] == 2
    assert run_pick(50.0, "40=x.csv")[0] == 2


def test_pick_command_asks_for_the_codes_the_law_predicts(tmp_path):
    # one sweep at code 6, notch 49.38 Hz: the law puts 50 Hz at code round(64 * 50 / 49.38 - 58) = 7
    fl = law(57.1)
    only = write_sweep(tmp_path / "c6.csv", fl(6), 0.6 * fl(6), 1.6 * fl(6))
    status, out = run_pick(50.0, f"6={only}")
    assert status == 1, out
    assert "the law puts it at code 7, so sweep 7, 8" in out
