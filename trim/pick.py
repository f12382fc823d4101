#!/usr/bin/env python3
"""Pick the trim code from AC sweeps taken at any codes, on silicon or in simulation.

Usage: pick.py TARGET_HZ CODE=SWEEP [CODE=SWEEP ...]. Each SWEEP is a `freq_hz,mag` file (|H| against
f, '#' lines are comments) taken at the trim code CODE in the range whose target is TARGET_HZ. Prints
each code's notch, or why its sweep was dropped, then the code picked. The pick needs codes either
side of the target (or code 0 above it, or code 31 below it); otherwise the codes to sweep next are
printed from the bias law, notch proportional to 58 + code. Exits 1 when no code can be picked yet
(every sweep refused, the target not bracketed, or a notch that does not rise with code), 2 on a bad
command line.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim.procedure import CODES, SweepError, TrimError, check_law, fit_notch, load_sweep, pick_code  # noqa: E402

LAW_OFFSET = 58   # OTA current I_lsb (58 + code)


def predict(candidates, target):
    """The code the bias law gives from the measured code closest to the target."""
    code, notch = min(((c, f) for c, f in candidates.items() if f is not None),
                      key=lambda cf: abs(cf[1] - target))
    guess = round((LAW_OFFSET + code) * target / notch - LAW_OFFSET)
    return max(min(CODES), min(max(CODES), guess))


def parse(arguments):
    if len(arguments) < 2:
        raise ValueError("usage: pick.py TARGET_HZ CODE=SWEEP [CODE=SWEEP ...]")
    target = float(arguments[0])
    sweeps = {}
    for item in arguments[1:]:
        code, sep, path = item.partition("=")
        if not sep or not code.isdigit() or int(code) not in CODES:
            raise ValueError(f"{item!r} is not CODE=SWEEP with a code from 0 to 31")
        if int(code) in sweeps:
            raise ValueError(f"code {code} is given twice")
        sweeps[int(code)] = path
    return target, sweeps


def main(arguments):
    try:
        target, sweeps = parse(arguments)
    except ValueError as err:
        print(err, file=sys.stderr)
        return 2

    candidates = {}
    for code, path in sorted(sweeps.items()):
        try:
            notch = fit_notch(*load_sweep(path))
        except (OSError, SweepError) as err:
            print(f"code {code}: dropped: {err}")
            candidates[code] = None
            continue
        candidates[code] = notch.freq_hz
        print(f"code {code}: notch {notch.freq_hz:.4f} Hz (fit bound {notch.bound_pct:.4f}%),"
              f" depth {notch.depth:.4g}")
    try:
        check_law(candidates)
        code, notch, error = pick_code(candidates, target)
    except TrimError as err:
        print(f"no code: {err}")
        return 1
    measured = {c: f for c, f in candidates.items() if f is not None}
    below = any(f <= target for f in measured.values()) or measured.get(max(CODES), target + 1) <= target
    above = any(f >= target for f in measured.values()) or measured.get(min(CODES), target - 1) >= target
    if not (below and above):
        guess = predict(candidates, target)
        near = ", ".join(str(c) for c in (guess - 1, guess, guess + 1) if c in CODES and c not in measured)
        print(f"no code yet: the codes measured do not bracket {target:g} Hz; the law puts it at code"
              f" {guess}, so sweep {near or 'its neighbours'}")
        return 1
    print(f"code {code}: picked, notch {notch:.4f} Hz, {error:+.3f}% from {target:g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
