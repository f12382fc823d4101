"""The filter decks' ng_script steps run by ngspice on the ideal prototype ladder (tests/cases/).

ideal_ladder.sp runs the ac bench's output measures (benches/acmeas.ngs) on a notch at 50.0 Hz. DR13:
the ripple window ends at exactly 0.8 times the fitted notch, so the prototype's 1.249 dB must be read
within 0.01 dB. ideal_trim.sp runs the decks' 27 C trim (benches/trim27.ngs) on code laws with a known
answer (DR14). ideal_fit.sp runs the decks' notch fit (benches/notchfit.ngs) on the decks' own grids
and on sweeps it must refuse, and writes each sweep so that trim/procedure.py can fit the same points
(DR23). ideal_pick.sp feeds the decks' trim step measured codes in every order. A missing ngspice or
a missing figure fails; neither is skipped.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")

PROTOTYPE_RIPPLE_DB = 1.249     # C1 = C3 = 1.4922, L2 = 0.4547, C2 = 1.4198, R = 1


def run_deck(work, name):
    """Run a case deck in its own folder; its figures and its printed lines."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed: the decks' steps cannot be checked")
    (work / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    done = subprocess.run([ngspice, "-b", os.path.join(CASES, name)], cwd=work, capture_output=True,
                          text=True, timeout=120)
    out = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice failed on {name}:\n{out[-2000:]}"
    assert not re.search(r"(?im)^\s*error", out), f"ngspice reported an error on {name}:\n{out[-2000:]}"
    found = {}
    for line in out.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found, out.lower()


sys.path.insert(0, ROOT)
sys.path.insert(0, CASES)
from trim.procedure import BOUND_LIMIT_PCT, SweepError, fit_notch  # noqa: E402
import make_cases  # noqa: E402


def figure(found, name):
    if name not in found:
        pytest.fail(f"the deck printed no {name}")
    return found[name]


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ideal_ladder"), "ideal_ladder.sp")[0]


@pytest.fixture(scope="module")
def trims(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ideal_trim"), "ideal_trim.sp")


def test_ripple_reads_the_prototype(ladder):
    assert abs(figure(ladder, "ripple_50_db") - PROTOTYPE_RIPPLE_DB) < 0.01


def test_notch_is_fitted(ladder):
    assert abs(figure(ladder, "notch_50_hz") / 50.0 - 1) < 0.0005


def test_window_end_lies_inside_the_band(ladder):
    # 0.8 fn sits 0.4% below the passband edge: less loss there than the ripple's trough
    assert -PROTOTYPE_RIPPLE_DB < figure(ladder, "gain08_50_db") < 0
    assert abs(figure(ladder, "dcgain_50_db")) < 0.001
    assert figure(ladder, "depth_50_db") > 60


def test_trim_picks_the_closest_code(trims):
    found, _ = trims
    # notch = f16 (58 + code)/74. f16 = 43 Hz: code 28 gives 49.973 Hz (-0.054%), code 29 50.554 Hz
    assert figure(found, "code_case1") == 28
    assert abs(figure(found, "notch27_case1_hz") / (43.0 * 86 / 74) - 1) < 0.0005
    # f16 = 69 Hz, 60 Hz target: code 6 gives 59.676 Hz (-0.54%), code 7 60.608 Hz (+1.01%)
    assert figure(found, "code_case2") == 6
    assert figure(found, "sweeps_case1") <= 3 and figure(found, "sweeps_case2") <= 3


def test_trim_out_of_reach_keeps_the_end_code(trims):
    found, text = trims
    # code 31 reaches only 47.0 Hz
    assert figure(found, "code_case3") == 31
    assert "trim27_case3: target outside the reach of the codes" in text


def test_falling_code_law_is_refused(trims):
    found, text = trims
    assert "code_case4" not in found and "notch27_case4_hz" not in found
    assert "trim27_case4: notch does not rise with code" in text


def test_code_without_a_notch_is_dropped_not_the_trim(trims):
    found, text = trims
    # code 28 has no notch in its sweep; of the others code 29 (50.554 Hz) beats code 27 (49.392 Hz)
    assert "trim27_case5: code 28 dropped" in text
    assert figure(found, "code_case5") == 29


def test_trim_out_of_steps_prints_no_code(trims):
    found, text = trims
    assert "code_case6" not in found and "notch27_case6_hz" not in found
    assert "trim27_case6: out of steps" in text


def test_trim_refuses_a_law_that_folds_back_on_its_path(trims):
    found, text = trims
    # 45 (58 + code)/74 up to code 24, then 2 units a code back: codes 24 and 25 give 49.865 and 48.651 Hz
    assert "code_case7" not in found
    assert re.search(r"trim27_case7: notch does not rise with code: code 24 gives 49\.86\d* hz and code 25"
                     r" 48\.65\d* hz", text)


def test_trim_compares_each_code_with_every_code_measured(trims):
    found, text = trims
    # code 27 runs 12 units short: 42.42 Hz, below code 16's 43.00 Hz, though below code 28 as it should
    # be. Compared only with the last code, the search picked code 28 in silence.
    assert "code_case8" not in found
    assert re.search(r"trim27_case8: notch does not rise with code: code 16 gives 43\.00\d* hz and code 27"
                     r" 42\.42\d* hz", text)


@pytest.mark.parametrize("case, seed_case, code", [("case9", "case1", 28), ("case10", "case1", 28),
                                                   ("case11", "case2", 6), ("case12", "case5", 29)])
def test_trim_gives_the_same_code_from_another_seed(trims, case, seed_case, code):
    found, _ = trims
    # seeds 31, 0, 31 and 31 against 16
    assert figure(found, f"code_{case}") == figure(found, f"code_{seed_case}") == code
    assert figure(found, f"sweeps_{case}") <= 4


def test_dropped_code_is_not_swept_again(trims):
    found, text = trims
    # from seed 31 the law points at code 28, which has no notch; then 29, and 27 over the dropped 28
    assert text.count("trim27_case12: code 28 dropped") == 1
    assert figure(found, "sweeps_case12") == 4


@pytest.fixture(scope="module")
def picks(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("ideal_pick"), "ideal_pick.sp")


@pytest.mark.parametrize("order", range(1, 7))
def test_pick_is_the_same_for_every_order(picks, order):
    found, _ = picks
    # 49.392, 49.973 and 50.554 Hz at codes 27, 28 and 29: code 28 is the closest to 50 Hz
    assert figure(found, f"code_order{order}") == 28


@pytest.mark.parametrize("order", [7, 8])
def test_exact_tie_goes_to_the_lower_code_in_either_order(picks, order):
    found, _ = picks
    assert figure(found, f"code_order{order}") == 20


@pytest.mark.parametrize("order", [9, 10])
def test_falling_pair_is_refused_in_either_order(picks, order):
    found, text = picks
    assert f"code_order{order}" not in found
    words = "notch does not rise with code: code 10 gives 50.2 hz and code 12 49.9 hz"
    assert f"trim27_order{order}: {words}" in text


# the decks' notch fit on the ideal ladder
@pytest.fixture(scope="module")
def fits(tmp_path_factory):
    work = tmp_path_factory.mktemp("ideal_fit")
    found, text = run_deck(work, "ideal_fit.sp")
    return found, text, work


def deck_sweep(work, case):
    path = work / f"sweep_{case}.txt"
    if not path.exists():
        pytest.fail(f"the deck wrote no sweep for {case}")
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1]


def deck_message(text, case):
    match = re.search(rf"^fit_{case}: nok 0, (.*)$", text, re.M)
    if match is None:
        pytest.fail(f"the deck refused nothing for {case}")
    return match.group(1)


# true notch of each accepted case: the lossless ladder's is fn exactly, the Q = 150 one's 0.0038% above
GL_Q150 = make_cases.GL_Q150


def lossy_50():
    return make_cases.true_notch(50.0, gain=lambda f: make_cases.gmc_response(f, 50.0, GL_Q150))


ACCEPTED = {"narrow": lambda: 50.0, "narrow_q150": lossy_50, "acmeas_q150": lossy_50,
            "wide_low": lambda: 30.93, "wide_high": lambda: 74.07, "wide_q150": lossy_50, "edge_3": lambda: 50.0}


@pytest.mark.parametrize("case", sorted(ACCEPTED))
def test_deck_fit_is_the_procedures_on_the_decks_grids(fits, case):
    found, _, work = fits
    notch = fit_notch(*deck_sweep(work, case))
    assert abs(figure(found, f"fit_{case}_hz") / notch.freq_hz - 1) < 1e-9
    assert abs(figure(found, f"fit_{case}_bound_hz") / notch.bound_hz - 1) < 1e-6
    assert notch.bound_pct <= BOUND_LIMIT_PCT


@pytest.mark.parametrize("case", sorted(ACCEPTED))
def test_deck_bound_tracks_the_true_error(fits, case):
    found, _, _ = fits
    fn = figure(found, f"fit_{case}_hz")
    error = abs(fn - ACCEPTED[case]())
    bound = figure(found, f"fit_{case}_bound_hz")
    # errors from 0.00006% (bound 0.00007%, the ac bench's grid) to 0.0160% (0.0183%, the wide grid
    # at 0.62 of the target)
    assert 0.6 < bound / error < 1.6


def test_wide_grid_keeps_a_margin_at_its_low_end(fits):
    found, _, _ = fits
    # the notch at 0.62 of the target, where the wide grid is coarsest against the notch
    pct = 100 * figure(found, "fit_wide_low_bound_hz") / figure(found, "fit_wide_low_hz")
    assert 0.012 < pct < BOUND_LIMIT_PCT


@pytest.mark.parametrize("case, low, high", [("wide_half", 0.026, 0.031), ("coarse_1hz", 0.6, 0.8)])
def test_coarse_grid_is_refused_with_the_procedures_bound(fits, case, low, high):
    # the wide grid at half its points: bound 0.028%; 1 Hz steps: 0.69%
    _, text, work = fits
    message = deck_message(text, case)
    match = re.search(r"too coarse for the fit near \S+ hz: error bound (\S+)% exceeds 0\.025%", message)
    assert match, message
    assert low < float(match.group(1)) < high
    notch = fit_notch(*deck_sweep(work, case), bound_limit_pct=math.inf)
    assert abs(float(match.group(1)) / notch.bound_pct - 1) < 1e-4
    with pytest.raises(SweepError, match="too coarse"):
        fit_notch(*deck_sweep(work, case))


def test_minimum_at_the_third_point_is_refused(fits):
    # the nearest point to the notch is the third of the sweep; at the fourth it is accepted (edge_3)
    _, text, work = fits
    assert "within 3 points of its edge (49.9975 hz): notch not bracketed" in deck_message(text, "edge_2")
    with pytest.raises(SweepError, match="edge"):
        fit_notch(*deck_sweep(work, "edge_2"))


@pytest.mark.parametrize("case, words", [("truncated", "sweep is truncated: 20 points, at least 21 needed"),
                                         ("nonfinite", "sweep has non-finite values")])
def test_short_and_non_finite_sweeps_are_refused(fits, case, words):
    _, text, _ = fits
    assert deck_message(text, case) == words


def twin_losses():
    """The losses make_cases.py wrote for the deck's twins."""
    with open(os.path.join(CASES, "ideal_twins.ngs")) as fh:
        return {name: float(value) for name, value in re.findall(r"^set (\w+) = (\S+)$", fh.read(), re.M)}


# twins on 901 points over 30 to 75 Hz: the depth tolerance there is about 1.5% of |H|^2, so 1.0% is
# refused (half the tolerance would accept it) and 2.5% is resolved (twice the tolerance would refuse it)
@pytest.mark.parametrize("case", ["twin_equal", "twin_52_deeper_1pct"])
def test_twin_minima_are_refused(fits, case):
    _, text, work = fits
    assert deck_message(text, case).startswith("twin minima: the dip at 48.0")
    with pytest.raises(SweepError, match="twin minima"):
        fit_notch(*deck_sweep(work, case))


@pytest.mark.parametrize("case, dip", [("twin_52_deeper_2p5pct", 1), ("twin_48_deeper_2p5pct", 0)])
def test_resolved_twins_give_the_deeper_notch(fits, case, dip):
    found, _, work = fits
    notch = fit_notch(*deck_sweep(work, case))
    fn = figure(found, f"fit_{case}_hz")
    assert abs(fn / notch.freq_hz - 1) < 1e-9
    gl2 = twin_losses()[f"gl_{case}"]
    gain = lambda f: make_cases.gmc_response(f, 48.0, GL_Q150) * make_cases.gmc_response(f, 52.0, gl2)
    true_hz = make_cases.true_notch(make_cases.TWIN[dip], gain=gain)
    assert abs(fn - true_hz) < 2 * figure(found, f"fit_{case}_bound_hz")
