"""Lock from a transient: edges of an ngspice wrdata file, phase error by edge, lock time.

The file is written by `wrdata` with `set wr_singlescale` and `set wr_vecnames`: one header line of
vector names (the first is the time), then one row of numbers a time point.

Lock time, as the lock row defines it: the time from power-up (t = 0) to the first fb edge from
which on every phase error (its own included) stays within `tol` (20 ps) of the final phase, for
the rest of the run. The final phase is where the error settles:
- settled: over the last `fit_frac` of the fb edges the mean of the first quarter and of the last
  quarter differ by no more than `settled` (2 ps), or by no more than twice the standard error of that
  difference when the errors wander edge to edge (a locked loop hunting by a few ps has no trend to fit);
  the final phase is then the mean error over the last
  `final_frac` of the edges;
- still settling: a loop's last mode is one exponential (the loop zero's slow tail), so the final phase
  is the asymptote f of err = f + a exp(-(t - t_end) / tau) fitted to the last `fit_frac` of the
  edges. The fit must leave an rms residual of at most `fit_rms` (3 ps) and a tau no longer than the
  window it was fitted on; else the run is too short to tell, and that is no lock.
If the last `min_final` errors are not all within `tol` of the final phase (the lock did not come in
time to hold for eight reference periods to the end), or there are too few edges, there is no lock:
NoLock is raised, never a number.

Used by benches/behavioural/lock_behav.py; `python3 benches/edges.py FILE [vdd]` prints the figures.
"""
import math
import sys
from dataclasses import dataclass

import numpy as np

TOL = 20e-12  # s, the lock row's phase band
FINAL_FRAC = 0.2  # share of the fb edges whose mean error is the final phase
MIN_EDGES = 20  # fewer fb edges than this is no lock
MIN_FINAL = 8  # fewer fb edges in the final window than this is no lock
FIT_FRAC = 0.4  # share of the fb edges that judge settling and carry the tail fit
SETTLED = 2e-12  # s, drift across the fit window below which the phase counts as settled
FIT_RMS = 3e-12  # s, largest rms residual of an acceptable tail fit


class WrdataError(ValueError):
    """The wrdata file is malformed: no header, a missing column, a short row, NaN or Inf."""


class NoLock(RuntimeError):
    """The edge train does not show a lock to within the tolerance."""


@dataclass(frozen=True)
class Lock:
    lock_s: float  # s from t = 0 to the fb edge that enters the band for good
    final_s: float  # s, final phase error t_fb - t_ref (mean over the final window, or the tail fit's asymptote)
    spread_s: float  # s, largest |error - final| over the last min_final edges
    n_edges: int  # fb edges paired
    fitted: bool = False  # True when the final phase is the tail fit's asymptote


def read_wrdata(path, columns=None):
    """Columns of a wrdata file as {name: array}; every requested column must be there and finite."""
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0] != "time":
            raise WrdataError(f"{path}: first line is not a wrdata header starting with 'time': {header}")
        try:
            rows = [[float(x) for x in line.split()] for line in f if line.strip()]
        except ValueError as e:
            raise WrdataError(f"{path}: a value is not a number: {e}") from e
    if not rows:
        raise WrdataError(f"{path}: no data rows")
    bad = [i for i, r in enumerate(rows) if len(r) != len(header)]
    if bad:
        raise WrdataError(f"{path}: row {bad[0] + 2} has {len(rows[bad[0]])} values, header has {len(header)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        i, j = np.argwhere(~np.isfinite(data))[0]
        raise WrdataError(f"{path}: non-finite value in column '{header[j]}' at row {i + 2}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WrdataError(f"{path}: time runs backwards")
    out = {name: data[:, k] for k, name in enumerate(header)}
    for name in columns or ():
        if name not in out:
            raise WrdataError(f"{path}: no column '{name}' (has {header})")
    return out


def rising_edges(t, v, level):
    """Times where v rises through level, linearly interpolated between the two samples around it.

    A crossing is v[i] < level <= v[i+1]; its time is t[i] + (level - v[i]) (t[i+1] - t[i]) / (v[i+1] - v[i]).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def phase_errors(t_ref, t_fb):
    """Pair each fb rising edge with the nearest reference rising edge: (t_fb, t_fb - t_ref) arrays.

    fb edges more than half a reference period outside the reference edges seen (before the first,
    after the last: the run ended before their partner) are dropped.
    """
    t_ref = np.asarray(t_ref, float)
    t_fb = np.asarray(t_fb, float)
    if t_ref.size < 2 or t_fb.size == 0:
        return np.empty(0), np.empty(0)
    half = np.median(np.diff(t_ref)) / 2
    t_fb = t_fb[(t_fb >= t_ref[0] - half) & (t_fb <= t_ref[-1] + half)]
    k = np.searchsorted(t_ref, t_fb)  # first reference edge at or after each fb edge
    before = np.clip(k - 1, 0, t_ref.size - 1)
    after = np.clip(k, 0, t_ref.size - 1)
    k = np.where(np.abs(t_fb - t_ref[before]) <= np.abs(t_fb - t_ref[after]), before, after)
    return t_fb, t_fb - t_ref[k]


def final_phase(t, err, fit_frac=FIT_FRAC, settled=SETTLED, fit_rms=FIT_RMS, final_frac=FINAL_FRAC,
                min_final=MIN_FINAL):
    """(final phase, fitted) of the error sequence err at fb edge times t; raises NoLock if undecided."""
    from scipy.optimize import curve_fit

    n_fit = max(4 * min_final, int(math.ceil(fit_frac * t.size)))
    tw, ew = t[-n_fit:], err[-n_fit:]
    q = n_fit // 4
    # two standard errors of the difference of the quarters' means: 2 sqrt(s1^2 / q + s2^2 / q)
    wander = 2 * math.sqrt((np.var(ew[:q], ddof=1) + np.var(ew[-q:], ddof=1)) / q)
    if abs(float(np.mean(ew[-q:]) - np.mean(ew[:q]))) <= max(settled, wander):
        return float(np.mean(err[-max(min_final, int(math.ceil(final_frac * t.size))):])), False
    x = (tw - tw[-1]) * 1e6   # us before the last edge; the fit runs in us and ps for its conditioning
    y = ew * 1e12
    span = float(tw[-1] - tw[0]) * 1e6

    def tail(x, f, a, tau):
        return f + a * np.exp(-x / tau)

    try:
        (f, a, tau), _ = curve_fit(tail, x, y, p0=(y[-1], y[0] - y[-1], span / 3),
                                   bounds=((-np.inf, -np.inf, span / 1000), (np.inf, np.inf, 100 * span)),
                                   maxfev=20000)
    except (RuntimeError, ValueError) as e:
        raise NoLock(f"the phase is still moving at the run's end and its tail fits no exponential: {e}") from e
    rms = float(np.sqrt(np.mean((y - tail(x, f, a, tau)) ** 2))) * 1e-12
    if rms > fit_rms or tau > span:
        raise NoLock(f"the phase is still moving at the run's end (tail fit: tau {tau:.3g} us over a "
                     f"{span:.3g} us window, rms {rms * 1e12:.1f} ps): the run is too short to tell")
    f *= 1e-12
    return float(f), True


def lock_time(t, err, tol=TOL, final_frac=FINAL_FRAC, min_edges=MIN_EDGES, min_final=MIN_FINAL):
    """Lock from the error sequence err (s) at fb edge times t (s); raises NoLock.

    final = final_phase(t, err); each of the last min_final errors must be within tol of it;
    lock is t[k] for the least k with |err[j] - final| <= tol for every j >= k.
    """
    t = np.asarray(t, float)
    err = np.asarray(err, float)
    if t.size < min_edges:
        raise NoLock(f"{t.size} fb edges paired, fewer than {min_edges}")
    final, fitted = final_phase(t, err, final_frac=final_frac, min_final=min_final)
    spread = float(np.max(np.abs(err[-min_final:] - final)))
    if spread > tol:
        raise NoLock(f"the last {min_final} errors lie up to {spread * 1e12:.1f} ps from the final phase "
                     f"{final * 1e12:.1f} ps, over {tol * 1e12:.0f} ps")
    out = np.nonzero(np.abs(err - final) > tol)[0]
    k = 0 if out.size == 0 else out[-1] + 1
    return Lock(lock_s=float(t[k]), final_s=final, spread_s=spread, n_edges=int(t.size), fitted=fitted)


def lock_from_file(path, vdd=1.8, ref="ref_clk", fb="fb_clk", **kw):
    """Read a wrdata file, find rising crossings of vdd/2 on ref and fb, and return their Lock."""
    d = read_wrdata(path, columns=(ref, fb))
    t_ref = rising_edges(d["time"], d[ref], vdd / 2)
    t_fb = rising_edges(d["time"], d[fb], vdd / 2)
    if t_ref.size < 2:
        raise NoLock(f"{path}: {t_ref.size} reference edges")
    tf, e = phase_errors(t_ref, t_fb)
    return lock_time(tf, e, **kw)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: edges.py WRDATA_FILE [vdd]")
    try:
        r = lock_from_file(sys.argv[1], vdd=float(sys.argv[2]) if len(sys.argv) > 2 else 1.8)
    except NoLock as e:
        print(f"lock_us = nan  # no lock: {e}")
        sys.exit(1)
    print(f"lock_us = {r.lock_s * 1e6:.4f}")
    print(f"final_phase_ps = {r.final_s * 1e12:.2f}")
