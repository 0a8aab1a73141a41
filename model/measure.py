"""Measurements of the regulator's PSRR and output noise from ngspice tables.

The supply gain is H = VOUT/VIN (complex, dimensionless) and PSRR = -20 log10 |H|,
positive for a regulator. Frequencies are in Hz, poles and zeros in rad/s (values of s).

ngspice 45 `wrdata` with `set wr_vecnames` writes one header line, the scale's name and
then a vector's name once for each column it writes, a complex vector twice (real part,
imaginary part); then one row a point, each value as %e with 8 decimals, a space before
each value and one after the last:

     frequency       v(out)          v(out)
     1.00000000e+00  9.99999000e-01 -9.99999358e-04

A transient gives `time` and one column a real vector, `.noise` gives `frequency` and one
column (onoise_spectrum, V/sqrt(Hz)). With `set wr_singlescale` the scale is written once;
without it each vector has its own scale column, which for a single vector is the same
table. The readers want the header: it is the only thing that tells one complex vector
(the same name twice) from two real ones (for example vdb(out) and vp(out)).
"""
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A table or a signal that can't give the measurement asked for."""


MIN_POINTS = 10            # fewer points than this is a short table (a run that stopped early)


# ---------------------------------------------------------------- ngspice tables

def _table_text(path_or_text):
    """The text of a table given as a path or as the text itself (text holds a newline)."""
    if isinstance(path_or_text, str) and "\n" in path_or_text:
        return path_or_text, "<text>"
    path = Path(path_or_text)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: can't read the table ({err.strerror})") from err
    return text, str(path)


def _read_wrdata(path_or_text, scale, ncols):
    """Header names and an (n, ncols) array from a wrdata table whose scale is `scale`.

    Lines starting with '#' or '*' are skipped before the header only; blank lines only
    at the end. Raises MeasureError on anything else out of the format.
    """
    text, name = _table_text(path_or_text)
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    i = 0
    while i < len(lines) and lines[i].lstrip().startswith(("#", "*")):
        i += 1
    if i == len(lines):
        raise MeasureError(f"{name}: empty table")
    header = lines[i].split()
    if len(header) != ncols or header[0] != scale:
        raise MeasureError(f"{name}: header {header} is not '{scale}' and {ncols - 1} column(s)"
                           " (wrdata with wr_vecnames)")
    rows = []
    for k, line in enumerate(lines[i + 1:], start=i + 2):
        fields = line.split()
        if len(fields) != ncols:
            raise MeasureError(f"{name}:{k}: {len(fields)} fields, {ncols} wanted")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as err:
            raise MeasureError(f"{name}:{k}: not a number ({err})") from err
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{name}: {len(rows)} points, at least {MIN_POINTS} wanted")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{name}: non-finite values")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{name}: {scale} not strictly rising")
    return header, data


def read_ac_table(path_or_text):
    """(f, H) from a wrdata table of one complex AC vector: frequency, real, imaginary."""
    header, data = _read_wrdata(path_or_text, "frequency", 3)
    if header[1] != header[2]:
        raise MeasureError(f"columns {header[1]} and {header[2]} are two real vectors,"
                           " not the real and imaginary parts of one complex vector")
    f = data[:, 0]
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    return f, data[:, 1] + 1j * data[:, 2]


def read_tran_table(path_or_text):
    """(t, y) from a wrdata table of one real transient vector: time, value."""
    _, data = _read_wrdata(path_or_text, "time", 2)
    return data[:, 0], data[:, 1]


def read_noise_table(path_or_text):
    """(f, density) from a wrdata table of onoise_spectrum (V/sqrt(Hz)): frequency, value."""
    _, data = _read_wrdata(path_or_text, "frequency", 2)
    if data[0, 0] <= 0:
        raise MeasureError("frequencies must be positive")
    return data[:, 0], data[:, 1]


# ---------------------------------------------------------------- supply gain and PSRR

def _check_ac(f, H):
    f = np.asarray(f, dtype=float)
    H = np.asarray(H, dtype=complex)
    if f.ndim != 1 or f.shape != H.shape:
        raise MeasureError(f"f and H must be 1-D of one length, got {f.shape} and {H.shape}")
    if len(f) < MIN_POINTS:
        raise MeasureError(f"{len(f)} points, at least {MIN_POINTS} wanted")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(H))):
        raise MeasureError("non-finite frequency or gain")
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise MeasureError("frequencies must be positive and strictly rising")
    if np.any(H == 0):
        raise MeasureError("a gain of exactly zero has no PSRR")
    return f, H


def check_gain_convention(f, H):
    """Raise unless H is the supply gain VOUT/VIN: |H| < 1 (below 0 dB) at the lowest f.

    A regulator attenuates its supply at DC, so PSRR = -20 log10 |H| comes out positive
    there; a table of the rejection VIN/VOUT (|H| >> 1) fails this.
    """
    f, H = _check_ac(f, H)
    if not abs(H[0]) < 1.0:
        raise MeasureError(f"|H| = {abs(H[0]):.4g} at {f[0]:.4g} Hz is not below 1: the table is"
                           " not the supply gain VOUT/VIN (the rejection VIN/VOUT?)")


def psrr_db(H):
    """PSRR in dB from the supply gain: -20 log10 |H|."""
    mag = np.abs(np.asarray(H, dtype=complex))
    if not np.all(np.isfinite(mag)) or np.any(mag == 0):
        raise MeasureError("PSRR of a zero or non-finite gain")
    return -20.0 * np.log10(mag)


class TransferFit:
    """H(s) = gain * prod(1 - s/z) / prod(1 - s/p), s = j 2 pi f; gain = H(0).

    poles, zeros: rad/s; order: the number of poles; rms_db, rms_deg: rms error of the fit
    against the points it was made from, in magnitude (dB) and phase (degrees).
    """

    def __init__(self, gain, zeros, poles):
        self.gain = float(gain)
        self.zeros = np.sort_complex(np.asarray(zeros, dtype=complex))
        self.poles = np.sort_complex(np.asarray(poles, dtype=complex))
        self.order = len(self.poles)
        self.rms_db = self.rms_deg = np.nan

    def __call__(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)[..., None]
        return self.gain * (np.prod(1 - s / self.zeros, axis=-1)
                            / np.prod(1 - s / self.poles, axis=-1))

    def __repr__(self):
        hz = lambda r: ", ".join(f"{x / (2 * np.pi):.4g}" for x in r)
        return (f"TransferFit(gain={self.gain:.4g}, zeros/2pi=[{hz(self.zeros)}] Hz,"
                f" poles/2pi=[{hz(self.poles)}] Hz, rms {self.rms_db:.3g} dB {self.rms_deg:.3g} deg)")


def _log_error(Hfit, H):
    """Per point ln(Hfit/H): real part the magnitude error in nepers, imaginary the phase."""
    r = np.log(Hfit / H)
    return r.real, np.angle(Hfit / H)


def _sk_fit(x, H, n, m, iterations=40):
    """Sanathanan-Koerner fit of H by N(x)/D(x), deg N = m, deg D = n, D(0) = 1, x = s/w0.

    Each step solves N(x) - H D(x) = 0 by linear least squares with the weight
    1/|H D_prev(x)| (so the residual is the relative error of N/D against H), real and
    imaginary parts stacked, columns scaled to unit length. After each step unstable poles
    are reflected into the left half-plane and N is fitted again alone for that D; the
    step of least error is kept. Returns (a, b) in ascending powers of x (b[0] = 1), or
    None if the fit breaks down.
    """
    d_prev = np.ones_like(H)
    best = None
    for _ in range(iterations):
        w = 1.0 / np.abs(H * d_prev)
        A = np.hstack([w[:, None] * x[:, None] ** np.arange(m + 1),
                       -(w * H)[:, None] * x[:, None] ** np.arange(1, n + 1)])
        rhs = w * H
        A = np.vstack([A.real, A.imag])
        rhs = np.concatenate([rhs.real, rhs.imag])
        scale = np.linalg.norm(A, axis=0)
        if not np.all(scale > 0):
            return None
        sol = np.linalg.lstsq(A / scale, rhs, rcond=None)[0] / scale
        b = np.concatenate([[1.0], sol[m + 1:]])
        roots = np.roots(b[::-1])                 # poles in x; np.roots drops a zero lead
        if np.any(roots == 0) or not np.all(np.isfinite(roots)):
            return None
        roots = np.where(roots.real > 0, -roots.conj(), roots)   # reflect into the LHP
        b = np.real(np.poly(roots)[::-1] / np.prod(-roots))      # prod(1 - x/p), ascending
        d = np.polyval(b[::-1], x)
        a = _numerator(x, H, d, m)
        with np.errstate(divide="ignore", invalid="ignore"):
            err = np.sqrt(np.mean(np.abs(np.log(np.polyval(a[::-1], x) / d / H)) ** 2))
        if not np.isfinite(err):
            return None
        if best is None or err < best[0]:
            best = (err, a, b)
        if np.allclose(d, d_prev, rtol=1e-12, atol=0):
            break
        d_prev = d
    return best[1], best[2]


def _numerator(x, H, d, m):
    """Least-squares numerator (ascending powers of x) for the denominator values d."""
    w = 1.0 / np.abs(H * d)
    A = w[:, None] * x[:, None] ** np.arange(m + 1)
    rhs = w * H * d
    A = np.vstack([A.real, A.imag])
    rhs = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(A, axis=0)
    return np.linalg.lstsq(A / scale, rhs, rcond=None)[0] / scale


ORDER_MARGIN_DB = 0.02      # a lower order is kept when within this of the best rms error


def fit_transfer(f, H, max_poles=4, max_rms_db=0.5, max_rms_deg=5.0):
    """Rational fit of the supply gain H(f) with at most max_poles stable poles.

    Sanathanan-Koerner iterations (see _sk_fit) on s normalised by w0 = 2 pi sqrt(f_lo f_hi),
    which keeps the powers of s within about 1e-4..1e4 over 1 Hz..100 MHz, for every
    n = 1..max_poles poles and m = 0..n zeros. The error of a fit is the rms over the points
    of |ln(Hfit/H)| (magnitude and phase together); the fit kept is the one with the fewest
    poles, then the fewest zeros, whose error is within ORDER_MARGIN_DB (in dB, 0.02 dB or
    0.13 deg) of the best of all. Zeros may lie in the right half-plane; poles are reflected
    into the left one. Calls check_gain_convention first. Raises MeasureError when the kept
    fit's rms error exceeds max_rms_db or max_rms_deg (a curve the orders can't follow).
    """
    f, H = _check_ac(f, H)
    check_gain_convention(f, H)
    if not 1 <= max_poles <= 4:
        raise MeasureError(f"max_poles = {max_poles}: 1 to 4")
    w0 = 2 * np.pi * np.sqrt(f[0] * f[-1])
    x = 2j * np.pi * f / w0
    fits = []
    for n in range(1, max_poles + 1):
        for m in range(0, n + 1):
            got = _sk_fit(x, H, n, m)
            if got is None:
                continue
            a, b = got
            zeros = np.roots(a[::-1]) * w0 if m > 0 else np.array([])
            poles = np.roots(b[::-1]) * w0
            if (len(poles) != n or len(zeros) != m or a[0] == 0 or np.any(zeros == 0)
                    or not np.all(poles.real < 0)):
                continue
            fit = TransferFit(a[0], zeros, poles)
            mag, ph = _log_error(fit(f), H)
            fit.rms_db = 20 / np.log(10) * np.sqrt(np.mean(mag ** 2))
            fit.rms_deg = np.degrees(np.sqrt(np.mean(ph ** 2)))
            err = np.sqrt(np.mean(mag ** 2 + ph ** 2)) * 20 / np.log(10)
            if np.isfinite(err):
                fits.append((err, n, m, fit))
    if not fits:
        raise MeasureError("no stable rational fit found")
    best = min(e for e, *_ in fits)
    fit = min((t for t in fits if t[0] <= best + ORDER_MARGIN_DB), key=lambda t: t[1:3])[3]
    if fit.rms_db > max_rms_db or fit.rms_deg > max_rms_deg:
        raise MeasureError(f"best fit of at most {max_poles} poles is off by {fit.rms_db:.3g} dB"
                           f" and {fit.rms_deg:.3g} deg rms: {fit!r}")
    return fit


# ---------------------------------------------------------------- transient sine

SINE_RESIDUAL_MAX = 0.3     # residual rms over amplitude: more is not a clean sine at freq
MIN_POINTS_PER_PERIOD = 8   # fewer samples a period can't place a sine


def sine_amplitude(t, y, freq, periods=None):
    """(amplitude, phase, residual_rms) of y ~ a + b t + A sin(2 pi freq t + phase).

    The window is the last `periods` whole periods of the record (all whole periods when
    None, at least 2). a, b, A cos(phase), A sin(phase) come by linear least squares on the
    samples, each weighted by the time it covers (half of each step beside it), so a long
    step and a burst of short ones weigh by their time, as on a uniform grid, but without
    interpolating: linear interpolation onto a grid would lose about (2 pi freq dt)^2 / 12
    of the amplitude where the steps dt are long (1 % at 18 steps a period).
    Raises MeasureError when the residual rms exceeds 0.3 A: a pure sine's rms is 0.71 A,
    so the fit then leaves more than a sixth of the power (7.4 dB below the sine)
    unexplained, and what is at freq is noise, distortion or settling, not a small-signal
    sine; and when A is below 1e-10 of the record's largest |y| (the rounding floor: no sine).
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < MIN_POINTS:
        raise MeasureError(f"t and y must be 1-D of one length, at least {MIN_POINTS} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite time or value")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time not strictly rising")
    if not (np.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency {freq} must be positive")
    period = 1.0 / freq
    whole = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods is None:
        periods = whole
    if int(periods) != periods or periods < 2 or periods > whole:
        raise MeasureError(f"window of {periods} periods: the record holds {whole} whole"
                           " periods, at least 2 wanted")
    periods = int(periods)
    keep = t >= t[-1] - periods * period * (1 + 1e-9)
    tw, yw = t[keep], y[keep]
    if len(tw) < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"{len(tw)} samples in {periods} periods, at least"
                           f" {MIN_POINTS_PER_PERIOD} a period wanted")
    dt = np.diff(tw)
    weight = np.concatenate([dt, [0]]) / 2 + np.concatenate([[0], dt]) / 2
    wt = 2 * np.pi * freq * tw
    A = np.column_stack([np.ones_like(tw), (tw - tw.mean()) / period, np.sin(wt), np.cos(wt)])
    root_w = np.sqrt(weight / weight.sum())
    coef = np.linalg.lstsq(A * root_w[:, None], yw * root_w, rcond=None)[0]
    amplitude = float(np.hypot(coef[2], coef[3]))
    phase = float(np.arctan2(coef[3], coef[2]))
    residual = float(np.sqrt(np.sum(weight * (yw - A @ coef) ** 2) / weight.sum()))
    if not amplitude > 1e-10 * np.max(np.abs(y)):
        raise MeasureError(f"no sine at {freq:.4g} Hz (amplitude {amplitude:.3g})")
    if residual > SINE_RESIDUAL_MAX * amplitude:
        raise MeasureError(f"residual rms {residual:.3g} is more than {SINE_RESIDUAL_MAX} of"
                           f" the amplitude {amplitude:.3g} at {freq:.4g} Hz")
    return amplitude, phase, residual


# ---------------------------------------------------------------- output noise

def _power_law_integral(f1, f2, s1, s2):
    """Integral of S over f1..f2 for S a power law through (f1, s1) and (f2, s2).

    Exact for a flat and a 1/f density; straight in linear f where a density is zero.
    """
    out = np.empty_like(f1)
    zero = (s1 == 0) | (s2 == 0)
    out[zero] = 0.5 * (s1[zero] + s2[zero]) * (f2[zero] - f1[zero])
    k = ~zero
    r = f2[k] / f1[k]
    alpha = np.log(s2[k] / s1[k]) / np.log(r)
    e = alpha + 1
    small = np.abs(e * np.log(r)) < 1e-9
    out[k] = np.where(small, s1[k] * f1[k] * np.log(r),
                      s1[k] * f1[k] * (r ** e - 1) / np.where(small, 1.0, e))
    return out


def _loglog_at(f, s, fx):
    """Density-squared s at fx by log-log interpolation between the table points."""
    j = int(np.clip(np.searchsorted(f, fx), 1, len(f) - 1))
    f1, f2, s1, s2 = f[j - 1], f[j], s[j - 1], s[j]
    if s1 == 0 or s2 == 0:
        return s1 + (s2 - s1) * (fx - f1) / (f2 - f1)
    return s1 * (s2 / s1) ** (np.log(fx / f1) / np.log(f2 / f1))


def integrate_noise(f, density, f_lo=10.0, f_hi=1e6):
    """rms noise in V: sqrt of the integral of density^2 df over f_lo..f_hi.

    density in V/sqrt(Hz) (ngspice's onoise_spectrum). Between the table points density^2
    is taken as a power law (straight in log-log), the shape of 1/f and white noise; the
    band ends are interpolated the same way. The table must cover f_lo..f_hi (to its
    8-digit precision).
    """
    f = np.asarray(f, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < MIN_POINTS:
        raise MeasureError(f"f and density must be 1-D of one length, at least {MIN_POINTS}"
                           " points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise MeasureError("non-finite frequency or density")
    if f[0] <= 0 or not np.all(np.diff(f) > 0):
        raise MeasureError("frequencies must be positive and strictly rising")
    if np.any(d < 0):
        raise MeasureError("negative noise density")
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo}..{f_hi} Hz")
    tol = 1e-7                                  # wrdata writes 8 decimals
    if f[0] > f_lo * (1 + tol) or f[-1] < f_hi * (1 - tol):
        raise MeasureError(f"table covers {f[0]:.6g}..{f[-1]:.6g} Hz, not {f_lo:.6g}..{f_hi:.6g}")
    s = d ** 2
    inside = (f > f_lo) & (f < f_hi)
    fb = np.concatenate([[f_lo], f[inside], [f_hi]])
    sb = np.concatenate([[_loglog_at(f, s, f_lo)], s[inside], [_loglog_at(f, s, f_hi)]])
    return float(np.sqrt(np.sum(_power_law_integral(fb[:-1], fb[1:], sb[:-1], sb[1:]))))
