"""The filter decks' ng_script steps run by ngspice on the ideal prototype ladder (tests/cases/).

ideal_ladder.sp runs the ac bench's output measures (benches/acmeas.ngs) on a notch at 50.0 Hz. DR13:
the ripple window ends at exactly 0.8 times the fitted notch, so the prototype's 1.249 dB must be read
within 0.01 dB. ideal_trim.sp runs the decks' 27 C trim (benches/trim27.ngs) on code laws with a known
answer (DR14). A missing ngspice or a missing figure fails; neither is skipped.
"""
import os
import re
import shutil
import subprocess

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
