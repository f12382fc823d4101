"""wallhum-notch trim procedure: find the notch of an AC sweep and pick the trim code.

The notch is the vertex of a least-squares parabola in f through |H|^2 at the five points around the
sampled minimum. The fit's own error bound is how far that vertex moves when the window grows to seven
points. A sweep is refused, with a message naming what is wrong, when it is short, unsorted, not finite,
not positive in frequency, has its minimum near an edge, is too coarse for the fit's bound, or has a
second minimum as deep as the notch within the fit's error (twin minima).

In a trim, a code whose sweep is refused or whose figure is not finite is dropped, not the whole trim.
A notch that does not rise with code refuses the trim. The code picked is the one whose notch lies
closest to the target, ties to the lower code, for any order of the candidates.
"""
import math
from collections import namedtuple

import numpy as np

MIN_POINTS = 21          # shorter sweeps cannot bracket a notch with fitting points around it
FIT_HALF = 2             # points each side of the sampled minimum used in the parabola
NOTCH_BUDGET_PCT = 0.05  # notch measurement budget (architecture section 4)
BOUND_LIMIT_PCT = 0.5 * NOTCH_BUDGET_PCT
CODES = range(32)


class Notch(namedtuple("Notch", "freq_hz depth bound_hz depth_error")):
    """A fitted notch: frequency (Hz), depth |H|min, the fit's bound (Hz), its depth error (|H|^2)."""

    @property
    def bound_pct(self):
        return 100.0 * self.bound_hz / self.freq_hz


class SweepError(ValueError):
    """A sweep that cannot give a notch; the message says why."""


class TrimError(ValueError):
    """A set of trim figures that cannot give a code; the message says why."""


class CodeLawError(TrimError):
    """The measured notch does not rise with code."""


def check_sweep(freqs, mags):
    f = np.asarray(freqs, dtype=float)
    m = np.asarray(mags, dtype=float)
    if f.ndim != 1 or m.ndim != 1 or f.size != m.size:
        raise SweepError(f"sweep is garbled: {f.size} frequencies against {m.size} magnitudes")
    if f.size < MIN_POINTS:
        raise SweepError(f"sweep is truncated: {f.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m))):
        raise SweepError("sweep has non-finite values")
    if np.any(f <= 0):
        raise SweepError("sweep has a frequency at or below zero")
    if np.any(np.diff(f) <= 0):
        raise SweepError("sweep frequencies are not strictly increasing")
    if np.any(m < 0):
        raise SweepError("sweep has a negative magnitude (|H| expected)")
    return f, m


def _parabola(f, p, k, half):
    """Vertex (f, |H|^2) and largest residual of the least-squares parabola through p over
    k - half .. k + half, or None if it opens downwards or its vertex leaves the window."""
    window = slice(k - half, k + half + 1)
    x = f[window] - f[k]
    coef = np.polyfit(x, p[window], 2)
    a, b, c = coef
    if not a > 0:
        return None
    dx = -b / (2 * a)
    if abs(dx) > x[-1] - x[0]:
        return None
    residual = np.max(np.abs(np.polyval(coef, x) - p[window]))
    return f[k] + dx, c - b * b / (4 * a), residual


def _fit(f, p, k):
    """Fit at sampled minimum k: (vertex f, vertex |H|^2, bound in f, depth error in |H|^2), or None.

    The frequency bound is how far the vertex moves when the window grows from five to seven points.
    The five-point vertex errs by the cubic term d of |H|^2 about the notch, 1.3 to 1.7 d h^2 / a for
    a step h and curvature a, and the seven-point window moves it a further 1.8 d h^2 / a. The depth
    error is the five-point fit's largest residual. At leading order the cubic term leaves a residual
    of 2.4 d h^3 where it moves the vertex value by at most 1.7 d h^3, and the quartic term e leaves
    2.06 e h^4 for both.
    """
    if k < FIT_HALF + 1 or k > f.size - 2 - FIT_HALF:
        return None
    inner, outer = _parabola(f, p, k, FIT_HALF), _parabola(f, p, k, FIT_HALF + 1)
    if inner is None or outer is None:
        return None
    return inner[0], inner[1], abs(outer[0] - inner[0]), inner[2]


def fit_notch(freqs, mags, bound_limit_pct=BOUND_LIMIT_PCT):
    """Notch of a sweep of |H| against f; SweepError if none within bound_limit_pct of its frequency."""
    f, m = check_sweep(freqs, mags)
    p = m * m
    k = int(np.argmin(p))
    if k < FIT_HALF + 1 or k > f.size - 2 - FIT_HALF:
        raise SweepError(f"sweep minimum at or within {FIT_HALF + 1} points of its edge ({f[k]:.4g} Hz):"
                         " notch not bracketed")
    fit = _fit(f, p, k)
    if fit is None:
        raise SweepError(f"no minimum to fit near {f[k]:.4g} Hz")
    fn, pn, bound, perr = fit
    bound_pct = 100.0 * bound / fn
    if not bound_pct <= bound_limit_pct:
        raise SweepError(f"sweep too coarse for the fit near {fn:.5g} Hz: error bound {bound_pct:.3g}%"
                         f" exceeds {bound_limit_pct:.3g}% of the {NOTCH_BUDGET_PCT:g}% notch budget")

    # twin minima: any other dip that is not shallower than the notch by the two fits' errors
    inside = (p[1:-1] < p[:-2]) & (p[1:-1] <= p[2:])
    others = [j for j in np.flatnonzero(inside) + 1 if j != k]
    others += [j for j, n in ((0, 1), (f.size - 1, f.size - 2)) if p[j] < p[n]]
    for j in others:
        twin = _fit(f, p, j)
        if twin is None:
            # a dip the fit cannot resolve (near an edge, or opening downwards) refuses the sweep only
            # when one of its samples is as deep as the notch
            where, depth, error = f[j], p[j], 0.0
        else:
            where, depth, error = twin[0], twin[1], twin[3]
        if depth - error <= pn + perr:
            raise SweepError(f"twin minima: the dip at {where:.5g} Hz (|H|^2 {depth:.4g}) is as deep as"
                             f" the notch at {fn:.5g} Hz (|H|^2 {pn:.4g}) within the fits' error"
                             f" {error + perr:.2g}")
    return Notch(float(fn), float(math.sqrt(max(pn, 0.0))), float(bound), float(perr))


def find_notch(freqs, mags):
    """Notch frequency (Hz) and depth |H|min of a sweep of |H| against f; SweepError if none."""
    notch = fit_notch(freqs, mags)
    return notch.freq_hz, notch.depth


def _finite_notch(value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        return False
    return math.isfinite(value) and value > 0


def _check_target(target):
    if not _finite_notch(target):
        raise TrimError(f"target {target!r} is not a positive finite frequency")


def pick_code(candidates, target):
    """Pick among {code: notch_hz or None}. Returns (code, notch_hz, err_pct signed).

    None marks a code whose sweep was refused: it is dropped. Any other figure that is not a positive
    finite frequency is refused. Raises TrimError when nothing is left.
    """
    _check_target(target)
    bad = sorted(c for c, f in candidates.items() if f is not None and not _finite_notch(f))
    if bad:
        raise TrimError(f"notch figure at code {', '.join(map(str, bad))} is not a finite frequency: no pick")
    usable = sorted((c, f) for c, f in candidates.items() if f is not None)
    if not usable:
        raise TrimError("no code gave a notch")
    best = min(usable, key=lambda cf: (abs(cf[1] - target), cf[0]))
    return best[0], best[1], 100.0 * (best[1] - target) / target


def worst(results, target):
    """Largest |error| in % over an iterable of notch frequencies (order-independent).

    A figure that is not a positive finite frequency is refused, since skipping it could hide the worst.
    """
    _check_target(target)
    results = list(results)
    bad = [f for f in results if not _finite_notch(f)]
    if bad:
        raise TrimError(f"{len(bad)} of {len(results)} results are not a finite frequency: no worst case")
    if not results:
        raise TrimError("no result to judge")
    return max(abs(100.0 * (f - target) / target) for f in results)


def check_law(candidates):
    """CodeLawError unless the notch rises strictly with code over the codes that gave one."""
    measured = sorted((c, f) for c, f in candidates.items() if f is not None)
    for (c1, f1), (c2, f2) in zip(measured, measured[1:]):
        if not f2 > f1:
            raise CodeLawError(f"notch does not rise with code: code {c1} gives {f1:.5g} Hz and code"
                               f" {c2} {f2:.5g} Hz, so the code law is refused, not searched")


def trim(measure, target, log=None):
    """Trim to target with measure(code) -> notch_hz, raising SweepError for a refused sweep.

    Codes 0, 31 and 16 are measured first (0 and 31 are also the coverage figures); then bisection from
    code 16 on the notch-against-code law, then the neighbours of the crossing. After every measurement
    the notch must rise with code over the codes measured, or CodeLawError is raised. Returns a dict
    with code, notch_hz, err_pct, the candidates measured, and the codes dropped with their reasons.
    """
    _check_target(target)
    cand, dropped = {}, {}

    def drop(code, why):
        dropped[code] = why
        cand[code] = None
        if log:
            log(f"code {code} dropped: {why}")

    def meas(code):
        if code in cand:
            return cand[code]
        try:
            value = measure(code)
        except SweepError as e:
            drop(code, str(e))
            return None
        if not _finite_notch(value):
            drop(code, f"notch figure {value!r} is not a finite frequency")
            return None
        cand[code] = float(value)
        check_law(cand)
        return cand[code]

    # code 16 always, so that a law folding back above or below it is seen
    f0, f31 = meas(0), meas(31)
    meas(16)
    lo, hi = 0, 31
    if f0 is not None and f0 >= target:
        hi = 0
    elif f31 is not None and f31 <= target:
        lo = 31
    mid = 16
    for _ in range(8):  # at most 5 halvings are needed; a dropped code can cost one more step
        if hi - lo <= 1:
            break
        fm = meas(mid)
        if fm is None:
            # no direction from a dropped code: step to an untried neighbour inside the bracket
            nxt = [c for c in (mid + 1, mid - 1) if lo < c < hi and c not in cand]
            if not nxt:
                break
            mid = nxt[0]
            continue
        if fm < target:
            lo = mid
        else:
            hi = mid
        mid = (lo + hi) // 2
    for c in (lo, hi):
        meas(c)
    code, fn, err = pick_code(cand, target)
    return {"code": code, "notch_hz": fn, "err_pct": err, "candidates": dict(cand), "dropped": dropped}


def load_sweep(path):
    """Read a sweep file: a header line `freq_hz,mag`, then one `f,|H|` pair a line; '#' lines are
    comments. Any other line is an error, never skipped."""
    freqs, mags = [], []
    with open(path) as fh:
        lines = [ln.strip() for ln in fh if ln.strip() and not ln.lstrip().startswith("#")]
    if not lines or lines[0].replace(" ", "") != "freq_hz,mag":
        raise SweepError(f"{path}: no `freq_hz,mag` header")
    for n, ln in enumerate(lines[1:], start=2):
        parts = ln.split(",")
        if len(parts) != 2:
            raise SweepError(f"{path}: line {n} is garbled: {ln[:40]!r}")
        try:
            freqs.append(float(parts[0]))
            mags.append(float(parts[1]))
        except ValueError:
            raise SweepError(f"{path}: line {n} is garbled: {ln[:40]!r}") from None
    return np.array(freqs), np.array(mags)
