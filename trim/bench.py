#!/usr/bin/env python3
"""wallhum-notch trim bench (a signoff command bench; rows notch_*, drift_*, cover_*).

At the run's process and supply, each range is trimmed at 27 C, where the specification makes the trim
(DR4): codes 0 and 31 (the coverage figures), then bisection from code 16 (trim/procedure.py). The
notch is measured at 27 C with the code picked; when the run's temperature is not 27 C the same code is
held and the notch measured again there (drift). Prints, for rn = 50 and 60:
  code_rn, notch27_rn_hz, quant_rn_pct (signed error at 27 C: quantisation and measurement),
  notch_rn_err_pct (its magnitude: the notch rows are within +/- 2%, second review case 1),
  cover_rn_low_pct, cover_rn_high_pct (signed, codes 0 and 31 against the target),
  notch16_rn_hz (code 16 at 27 C, when the search measured it),
  and at a run away from 27 C: notch_t_rn_hz, drift_signed_rn_pct, drift_rn_pct (magnitude);
and temp_c, iref_na_at_<T> (the reference current simulated at each temperature, DR4), runs (AC
sweeps used), newton_ops, newton_sum and newton_max (operating points and their Newton iterations,
the largest of any one: DR28's row), with each operating point's count on a comment line. The
operating point of the code picked is printed and checked at each temperature.
A code whose sweep does not bracket its notch is dropped and named; any failed simulation, invalid
operating point or fallback to a transient operating point exits non-zero.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim.procedure import SweepError, TrimError, find_notch, trim  # noqa: E402
from trim.sim import Runner, SimError  # noqa: E402

TRIM_TEMP = 27.0
WINDOW = (0.55, 1.7)   # sweep span around the target: holds codes 0 to 31 over the process corners


def range_figures(notch_at, target, run_temp):
    """Figures of one range. notch_at(code, temp) -> notch in Hz (SweepError when not bracketed).

    Returns (figures, trim result). Error figures are magnitudes (second review, case 1): a notch 6%
    low must read 6, not -6, against the rows' max; the signed values are printed beside them.
    """
    rn = int(target)
    res = trim(lambda c: notch_at(c, TRIM_TEMP), target,
               log=lambda s: print(f"# {rn} Hz range: {s}", file=sys.stderr))
    cand = res["candidates"]
    figs = {f"code_{rn}": res["code"], f"notch27_{rn}_hz": res["notch_hz"],
            f"quant_{rn}_pct": res["err_pct"], f"notch_{rn}_err_pct": abs(res["err_pct"])}
    for key, c in (("low", 0), ("high", 31)):
        if cand.get(c) is not None:
            figs[f"cover_{rn}_{key}_pct"] = 100.0 * (cand[c] - target) / target
    if run_temp != TRIM_TEMP:
        ft = notch_at(res["code"], run_temp)
        d = 100.0 * (ft - res["notch_hz"]) / res["notch_hz"]
        figs.update({f"notch_t_{rn}_hz": ft, f"drift_signed_{rn}_pct": d, f"drift_{rn}_pct": abs(d)})
    return figs, res


def main():
    run = Runner()
    irefs = {}

    print(f"temp_c = {run.temp:g}")
    for rng, target in ((0, 50.0), (1, 60.0)):
        rn = int(target)

        def notch_at(code, temp):
            f, m = run.sweep(code, rng, temp, WINDOW[0] * target, WINDOW[1] * target)
            return find_notch(f, m)[0]

        figs, res = range_figures(notch_at, target, run.temp)
        # the operating points the printed figures rest on: the code picked, at 27 C and at the run's
        for temp in sorted({TRIM_TEMP, run.temp}):
            op = run.check_op(res["code"], rng, temp)
            irefs[temp] = op.get(f"op_iref_na_{rn}")
        if 16 in res["candidates"] and res["candidates"][16] is not None:
            figs[f"notch16_{rn}_hz"] = res["candidates"][16]
        for c, why in res["dropped"].items():
            print(f"# {rn} Hz range: code {c} dropped: {why}")
        for c in (0, 31):
            if res["candidates"].get(c) is None:
                print(f"# {rn} Hz range: code {c} gave no notch: no coverage figure")
        for k, v in figs.items():
            print(f"{k} = {v:.5g}" if isinstance(v, float) else f"{k} = {v}")
    for temp, iref in sorted(irefs.items()):
        if iref is not None:
            print(f"iref_na_at_{temp:g} = {iref:.3f}")
    print(f"runs = {run.count}")
    for tag, iterations in run.newton:
        print(f"# newton {tag}: {iterations}")
    print(f"newton_ops = {len(run.newton)}")
    print(f"newton_sum = {sum(n for _, n in run.newton)}")
    print(f"newton_max = {max(n for _, n in run.newton)}")
    run.close()


if __name__ == "__main__":
    try:
        main()
    except (SimError, SweepError, TrimError) as e:
        print(f"trim bench failed: {e}", file=sys.stderr)
        sys.exit(1)
