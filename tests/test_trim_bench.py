"""The trim bench's figures are magnitudes (second review, case 1): a slow part whose code 31 reaches
only 47.0 Hz must read notch_50_err_pct = 6 against the row's max of 2, not -6; a drift of -8% must read
8 against 5. The bench's figure code runs here on a synthetic notch law, without ngspice."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from trim.bench import range_figures  # noqa: E402

NOTCH_50_MAX = 2.0   # notch_50's max in the locked rows
DRIFT_MAX = 5.0      # drift_50's max


def law(f16, temp_scale=None):
    def notch_at(code, temp):
        f = f16 * (58 + code) / 74.0
        return f * temp_scale if (temp_scale and temp != 27.0) else f
    return notch_at


def test_low_notch_fails_the_notch_row():
    # code 31 gives 47.0 Hz: f16 = 47.0 * 74 / 89
    figs, res = range_figures(law(47.0 * 74 / 89), 50.0, 27.0)
    assert res["code"] == 31
    assert abs(figs["quant_50_pct"] - (-6.0)) < 1e-9
    assert abs(figs["notch_50_err_pct"] - 6.0) < 1e-9
    assert figs["notch_50_err_pct"] > NOTCH_50_MAX          # the row fails, as it must
    assert abs(figs["cover_50_high_pct"] - (-6.0)) < 1e-9   # coverage stays signed


def test_negative_drift_fails_the_drift_row():
    figs, _ = range_figures(law(50.0, temp_scale=0.92), 50.0, 0.0)
    assert abs(figs["drift_signed_50_pct"] - (-8.0)) < 1e-9
    assert figs["drift_50_pct"] > DRIFT_MAX
