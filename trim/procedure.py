"""wallhum-notch trim procedure: find the notch of an AC sweep and pick the trim code.

The notch is the minimum of |H|^2. Near a transmission zero H is close to linear in f, so |H|^2 is a
parabola in f: the five points around the sampled minimum are fitted by least squares and the vertex is
the notch. With the bench's 1,000 points a decade (0.23% a step) the fit resolves the notch far below
the 0.05% budget of architecture section 4 (DR8).

A sweep is refused, with a message naming what is wrong, when it is short, unsorted, not finite, not
positive in frequency, or has its minimum at an edge (the notch is not bracketed). In a trim, a code
whose sweep is refused is dropped, not the whole trim (DR8).

The code picked is the one whose notch lies closest to the target; a tie goes to the lower code, so the
pick does not depend on the order of the candidates.
"""
import math

import numpy as np

MIN_POINTS = 21          # shorter sweeps cannot bracket a notch with fitting points around it
FIT_HALF = 2             # points each side of the sampled minimum used in the parabola
CODES = range(32)


class SweepError(ValueError):
    """A sweep that cannot give a notch; the message says why."""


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


def find_notch(freqs, mags):
    """Notch frequency (Hz) and depth |H|min of a sweep of |H| against f; SweepError if none."""
    f, m = check_sweep(freqs, mags)
    p = m * m
    k = int(np.argmin(p))
    if k < FIT_HALF or k > f.size - 1 - FIT_HALF:
        raise SweepError(f"sweep minimum at its edge ({f[k]:.4g} Hz): notch not bracketed")
    sl = slice(k - FIT_HALF, k + FIT_HALF + 1)
    x = f[sl] - f[k]
    a, b, c = np.polyfit(x, p[sl], 2)
    if not a > 0:
        raise SweepError(f"no minimum to fit near {f[k]:.4g} Hz (curvature {a:.3g})")
    dx = -b / (2 * a)
    if abs(dx) > (f[k + FIT_HALF] - f[k - FIT_HALF]):
        raise SweepError(f"fitted notch falls outside its fitting points near {f[k]:.4g} Hz")
    fn = f[k] + dx
    pmin = max(c - b * b / (4 * a), 0.0)
    return float(fn), float(math.sqrt(pmin))


def pick_code(candidates, target):
    """Pick among {code: notch_hz or None}. Returns (code, notch_hz, err_pct signed).

    None marks a code whose sweep was refused: it is dropped. Raises ValueError when nothing is left.
    """
    usable = sorted((c, f) for c, f in candidates.items() if f is not None)
    if not usable:
        raise ValueError("no code gave a notch")
    best = min(usable, key=lambda cf: (abs(cf[1] - target), cf[0]))
    return best[0], best[1], 100.0 * (best[1] - target) / target


def worst(results, target):
    """Largest |error| in % over an iterable of notch frequencies (order-independent)."""
    errs = [abs(100.0 * (f - target) / target) for f in results]
    if not errs:
        raise ValueError("no result to judge")
    return max(errs)


def trim(measure, target, log=None):
    """Trim to target with measure(code) -> notch_hz, raising SweepError for an unbracketed sweep.

    Codes 0 and 31 are measured first (they are also the coverage figures); then bisection from code 16
    on the monotonic notch-against-code law, then the neighbours of the crossing. Returns a dict with
    code, notch_hz, err_pct, the candidates measured, and the codes dropped with their reasons.
    """
    cand, dropped = {}, {}

    def meas(code):
        if code in cand or code in dropped:
            return cand.get(code)
        try:
            cand[code] = measure(code)
        except SweepError as e:
            dropped[code] = str(e)
            cand[code] = None
            if log:
                log(f"code {code} dropped: {e}")
        return cand[code]

    f0, f31 = meas(0), meas(31)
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
