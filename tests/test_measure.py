"""Tests of the model's PSRR and noise measurement code (model/measure.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import (MeasureError, check_gain_convention, fit_transfer,  # noqa: E402
                           integrate_noise, psrr_db, read_ac_table, read_noise_table,
                           read_tran_table, sine_amplitude)

CASES = Path(__file__).parent / "cases"

TOL_DB, TOL_DEG = 0.5, 5.0         # a factor of 2 is 6 dB: this sees it
GRID = np.logspace(0, 8, 81)       # 10 points a decade, 1 Hz to 100 MHz, 100 kHz on it
OFFSET_GRID = GRID[:-1] * 10 ** 0.05   # half a step up: 100 kHz between two points

R_RC, C_RC = 1.59155e3, 100e-9     # tests/cases/ac_rc.sp and tran_rc.sp
FC_RC = 1 / (2 * np.pi * R_RC * C_RC)


def db(x):
    return 20 * np.log10(x)


def zpk(f, gain_db, zeros_hz, poles_hz):
    """gain * prod(1 - s/z) / prod(1 - s/p), zeros and poles given as s/(2 pi) in Hz."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    H = 10 ** (gain_db / 20) * np.ones_like(s)
    for z in zeros_hz:
        H = H * (1 - s / (2 * np.pi * z))
    for p in poles_hz:
        H = H / (1 - s / (2 * np.pi * p))
    return H


def within(H, Href):
    """True when H is within TOL_DB and TOL_DEG of Href at every point."""
    r = np.asarray(H) / np.asarray(Href)
    return bool(np.all(np.abs(db(np.abs(r))) <= TOL_DB)
                and np.all(np.abs(np.degrees(np.angle(r))) <= TOL_DEG))


# name: (DC gain in dB, zeros, poles), s/(2 pi) in Hz
FORMULAS = {
    "one_pole": (-60, [], [-1e4]),
    "two_poles": (-50, [], [-1e4, -3e5]),
    "pole_zero": (-60, [-1e3], [-5e4]),          # zero below the pole: the loss rises 20 dB/dec
    "ldo_like": (-70, [-1e3], [-1e6, -2e7]),
}


# ---------------------------------------------------------------- the fit

@pytest.mark.parametrize("name", FORMULAS)
def test_fit_of_known_transfer_at_100k(name):
    g, zs, ps = FORMULAS[name]
    fit = fit_transfer(GRID, zpk(GRID, g, zs, ps))
    assert within(fit(1e5), zpk(1e5, g, zs, ps))
    assert within(fit(GRID), zpk(GRID, g, zs, ps))
    # the order choice finds the formula's own orders, and its poles
    assert fit.order == len(ps) and len(fit.zeros) == len(zs)
    assert np.allclose(np.sort(fit.poles.real), 2 * np.pi * np.sort(ps), rtol=1e-3)
    assert fit.rms_db < 0.01 and fit.rms_deg < 0.1


# each moved by 2x (and by 1/2); True where 100 kHz alone must see it
MOVES = [("one_pole", "p", 0, True), ("one_pole", "gain", 0, True),
         ("two_poles", "p", 0, True), ("two_poles", "p", 1, True),
         ("pole_zero", "z", 0, True), ("pole_zero", "p", 0, True),
         ("ldo_like", "z", 0, True), ("ldo_like", "gain", 0, True),
         ("ldo_like", "p", 0, False), ("ldo_like", "p", 1, False)]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name,what,i,at_100k", MOVES)
def test_tolerance_sees_a_factor_of_2(name, what, i, at_100k, factor):
    g, zs, ps = FORMULAS[name]
    zs, ps = list(zs), list(ps)
    if what == "gain":
        g += db(factor)
    else:
        (zs if what == "z" else ps)[i] *= factor
    wrong = lambda f: zpk(f, g, zs, ps)
    right = lambda f: zpk(f, *FORMULAS[name])
    assert not within(wrong(GRID), right(GRID))
    if at_100k:
        assert not within(wrong(1e5), right(1e5))


@pytest.mark.parametrize("name", FORMULAS)
def test_fit_between_grid_points(name):
    assert np.min(np.abs(np.log10(OFFSET_GRID / 1e5))) > 0.04     # no point within 10 %
    g, zs, ps = FORMULAS[name]
    fit = fit_transfer(OFFSET_GRID, zpk(OFFSET_GRID, g, zs, ps))
    assert within(fit(1e5), zpk(1e5, g, zs, ps))


def test_fit_keeps_a_right_half_plane_zero():
    zs, ps = [2e6], [-1e4, -1e5]
    fit = fit_transfer(GRID, zpk(GRID, -60, zs, ps))
    assert np.allclose(fit.zeros, 2 * np.pi * np.array(zs), rtol=1e-3)
    assert np.all(fit.poles.real < 0)


def test_fit_of_noisy_data():
    # 1 % (0.09 dB, 0.6 deg) random error on every point, as a loose simulation might give
    g, zs, ps = FORMULAS["ldo_like"]
    rng = np.random.default_rng(7)
    H = zpk(GRID, g, zs, ps) * np.exp(rng.normal(0, 0.01, GRID.size)
                                      + 1j * rng.normal(0, 0.01, GRID.size))
    fit = fit_transfer(GRID, H)
    assert fit.order == 2
    assert abs(db(abs(fit(1e5) / zpk(1e5, g, zs, ps)))) < 0.05


def test_fit_that_cannot_follow_raises():
    # six poles and two zeros: 80 dB/decade beyond 400 kHz, beyond any four-pole fit
    H = zpk(GRID, -60, [-1e3, -2e3], [-1e4, -2e4, -5e4, -1e5, -2e5, -4e5])
    with pytest.raises(MeasureError, match="off by"):
        fit_transfer(GRID, H)


def test_unstable_pole_data_raises():
    # a right half-plane pole: reflected, the fit has the magnitude but 2 atan(f/fp) of phase off
    H = zpk(GRID, -60, [], [1e4])
    with pytest.raises(MeasureError, match="off by"):
        fit_transfer(GRID, H)


# ---------------------------------------------------------------- sign convention

def test_psrr_positive_for_the_gain():
    g, zs, ps = FORMULAS["ldo_like"]
    H = zpk(GRID, g, zs, ps)
    check_gain_convention(GRID, H)
    assert psrr_db(H[0]) == pytest.approx(70, abs=1e-3)
    assert psrr_db(zpk(1e5, g, zs, ps)) == pytest.approx(70 - db(abs(1 + 100j))
                                                        + db(abs(1 + 0.1j)) + db(abs(1 + 0.005j)))


@pytest.mark.parametrize("name", ["ldo_like", "one_pole"])
def test_rejection_in_place_of_gain_raises(name):
    H = zpk(GRID, *FORMULAS[name])
    with pytest.raises(MeasureError, match="not the supply gain"):
        check_gain_convention(GRID, 1 / H)
    with pytest.raises(MeasureError, match="not the supply gain"):
        fit_transfer(GRID, 1 / H)


def test_rejection_of_the_rc_raises():
    # VIN/VOUT of the RC is 1.0000005 at 1 Hz: only just above 1, still caught
    f, H = read_ac_table(CASES / "ac_rc.txt")
    with pytest.raises(MeasureError, match="not the supply gain"):
        fit_transfer(f, 1 / H)


def test_psrr_of_zero_gain_raises():
    with pytest.raises(MeasureError):
        psrr_db(0.0)


# ---------------------------------------------------------------- ngspice AC tables

def test_read_ngspice_rc_table():
    f, H = read_ac_table(CASES / "ac_rc.txt")
    assert len(f) == 41 and f[0] == 1.0 and f[-1] == 1e8
    assert H[0] == 9.99999000e-01 - 9.99999358e-04j
    assert within(H, 1 / (1 + 1j * f / FC_RC))


def test_fit_ngspice_rc_table_at_100k():
    f, H = read_ac_table(CASES / "ac_rc.txt")
    fit = fit_transfer(f, H)
    assert fit.order == 1 and len(fit.zeros) == 0
    assert fit.poles[0].real / (-2 * np.pi) == pytest.approx(FC_RC, rel=1e-4)
    assert within(fit(1e5), 1 / (1 + 1j * 1e5 / FC_RC))
    assert psrr_db(fit(1e5)) == pytest.approx(db(abs(1 + 1j * 1e5 / FC_RC)), abs=0.01)


def test_read_text_in_place_of_path():
    text = (CASES / "ac_rc.txt").read_text()
    f, H = read_ac_table(text)
    assert len(f) == 41


ROWS = "".join(f" {f:.8e}  {0.5:.8e} {-0.1:.8e} \n" for f in np.logspace(0, 3, 16))
HEADER = " frequency       v(out)          v(out)         \n"


@pytest.mark.parametrize("case,match", [
    ("ac_garbled.txt", "fields"),          # a row cut off: two of three fields
    ("ac_short.txt", "points"),            # five points
    ("ac_text.txt", "not a number"),       # a second header among the rows
])
def test_garbled_table_files_raise(case, match):
    with pytest.raises(MeasureError, match=match):
        read_ac_table(CASES / case)


@pytest.mark.parametrize("text,match", [
    (ROWS, "header"),                                                 # no wr_vecnames
    (" frequency       vdb(out)        vp(out)\n" + ROWS, "two real vectors"),
    (HEADER + ROWS.replace(" 5.00000000e-01", " nan", 1), "non-finite"),
    (HEADER + ROWS.replace("5.00000000e-01", "5.0O000000e-01", 1), "not a number"),
    (HEADER + "".join(reversed(ROWS.splitlines(True))), "strictly rising"),
    (HEADER + ROWS.replace("\n", "\n\n", 3), "fields"),                # blank lines inside
    ("* a comment\n" + HEADER + "* a comment after the header\n" + ROWS, "fields"),
    (" time            v(out)\n" + ROWS, "header"),                    # a transient table
])
def test_garbled_table_texts_raise(text, match):
    with pytest.raises(MeasureError, match=match):
        read_ac_table(text)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(MeasureError, match="can't read"):
        read_ac_table(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_ac_table(tmp_path / "empty.txt")
    (tmp_path / "comments.txt").write_text("* only a comment\n\n")
    with pytest.raises(MeasureError, match="empty"):
        read_ac_table(tmp_path / "comments.txt")


# ---------------------------------------------------------------- transient sine

def synthetic_record(amp, freq, periods, rng, noise=0.0):
    """Offset, slow drift and a sine on ngspice-like steps: mostly long, bursts of short."""
    T = 1 / freq
    steps = T / 40 * rng.uniform(0.3, 3.0, size=int(periods * 60))
    steps[::25] = T / 4000                              # a burst of short steps at each edge
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= periods * T]
    y = (1.2 + 2e-3 * t / (periods * T) + 0.5e-3 * np.exp(-t / (50 * T))
         + amp * np.sin(2 * np.pi * freq * t + 0.7) + noise * rng.standard_normal(t.size))
    return t, y


def test_sine_amplitude_synthetic():
    rng = np.random.default_rng(3)
    t, y = synthetic_record(1e-3, 1e5, 10.3, rng)
    assert np.ptp(np.diff(t)) > 50 * np.min(np.diff(t))                 # non-uniform steps
    amp, phase, resid = sine_amplitude(t, y, 1e5)
    assert amp == pytest.approx(1e-3, rel=0.01)
    assert phase == pytest.approx(0.7, abs=np.radians(1))
    assert resid < 0.05 * amp


def test_sine_amplitude_last_periods():
    rng = np.random.default_rng(4)
    t, y = synthetic_record(1e-3, 1e5, 10.3, rng)
    y = y + 5e-3 * (t < 3e-5) * np.sin(2 * np.pi * 3.3e5 * t)          # start-up ringing
    with pytest.raises(MeasureError, match="residual"):
        sine_amplitude(t, y, 1e5)
    amp, _, _ = sine_amplitude(t, y, 1e5, periods=6)
    assert amp == pytest.approx(1e-3, rel=0.01)


@pytest.mark.parametrize("periods_held,periods_asked", [(1.6, None), (3.5, 4), (5.0, 1)])
def test_sine_window_too_short_raises(periods_held, periods_asked):
    rng = np.random.default_rng(5)
    t, y = synthetic_record(1e-3, 1e5, periods_held, rng)
    with pytest.raises(MeasureError, match="whole"):
        sine_amplitude(t, y, 1e5, periods=periods_asked)


def test_sine_noise_only_raises():
    rng = np.random.default_rng(6)
    t, y = synthetic_record(0.0, 1e5, 10.0, rng, noise=1e-3)
    with pytest.raises(MeasureError, match="residual"):
        sine_amplitude(t, y, 1e5)


def test_sine_flat_raises():
    t = np.linspace(0, 1e-4, 500)
    with pytest.raises(MeasureError, match="no sine"):
        sine_amplitude(t, np.full_like(t, 1.2), 1e5)


def test_sine_non_finite_raises():
    rng = np.random.default_rng(8)
    t, y = synthetic_record(1e-3, 1e5, 5.0, rng)
    y[40] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        sine_amplitude(t, y, 1e5)


def test_ngspice_rc_transient():
    t, y = read_tran_table(CASES / "tran_rc.txt")
    assert np.ptp(np.diff(t)) > 1e-6                                       # ngspice's own steps
    amp, phase, _ = sine_amplitude(t, y, 2e3)
    assert amp == pytest.approx(1 / np.hypot(1, 2e3 / FC_RC), rel=0.01)
    assert phase == pytest.approx(-np.arctan(2e3 / FC_RC), abs=np.radians(1))


def test_tran_reader_raises_on_an_ac_table():
    with pytest.raises(MeasureError, match="header"):
        read_tran_table(CASES / "ac_rc.txt")
    text = (CASES / "tran_rc.txt").read_text().splitlines(True)
    with pytest.raises(MeasureError, match="points"):
        read_tran_table("".join(text[:8]))


# ---------------------------------------------------------------- noise

def test_noise_flat_density():
    f = np.logspace(0.03, 7.03, 71)                # 10 Hz and 1 MHz between table points
    got = integrate_noise(f, np.full_like(f, 20e-9))
    assert got == pytest.approx(20e-9 * np.sqrt(1e6 - 10), rel=1e-6)


def test_noise_one_over_f_density():
    f = np.logspace(0.03, 7.03, 71)
    K = (1e-6) ** 2                                # density^2 = K/f: 1 uV/sqrt(Hz) at 1 Hz
    got = integrate_noise(f, np.sqrt(K / f))
    assert got == pytest.approx(np.sqrt(K * np.log(1e6 / 10)), rel=1e-6)


def test_noise_white_plus_flicker():
    # a sum is not a power law between points: checks the segments, not only the ends
    f = np.logspace(1, 6, 101)
    a, b = (10e-9) ** 2, (300e-9) ** 2            # 10 nV white, flicker corner at 900 Hz
    got = integrate_noise(f, np.sqrt(a + b / f))
    assert got == pytest.approx(np.sqrt(a * (1e6 - 10) + b * np.log(1e5)), rel=2e-3)


def test_noise_ngspice_rc():
    # thermal noise of R through the RC: 4kTR fc (atan(f_hi/fc) - atan(f_lo/fc)), 27 C
    f, d = read_noise_table(CASES / "ac_rc_noise.txt")
    kT = 1.380649e-23 * 300.15
    want = np.sqrt(4 * kT * R_RC * FC_RC * (np.arctan(1e6 / FC_RC) - np.arctan(10 / FC_RC)))
    assert integrate_noise(f, d) == pytest.approx(want, rel=0.01)


@pytest.mark.parametrize("f_end", [5e5, 9.9e5])
def test_noise_table_ending_below_1meg_raises(f_end):
    f = np.logspace(1, np.log10(f_end), 60)
    with pytest.raises(MeasureError, match="covers"):
        integrate_noise(f, np.full_like(f, 1e-8))


def test_noise_table_starting_above_10_raises():
    f = np.logspace(1.1, 6, 60)
    with pytest.raises(MeasureError, match="covers"):
        integrate_noise(f, np.full_like(f, 1e-8))


@pytest.mark.parametrize("bad,match", [(-1e-9, "negative"), (np.nan, "non-finite"),
                                       (np.inf, "non-finite")])
def test_noise_bad_density_raises(bad, match):
    f = np.logspace(1, 6, 51)
    d = np.full_like(f, 1e-8)
    d[20] = bad
    with pytest.raises(MeasureError, match=match):
        integrate_noise(f, d)


def test_noise_short_table_raises():
    f = np.logspace(1, 6, 6)
    with pytest.raises(MeasureError, match="points"):
        integrate_noise(f, np.full_like(f, 1e-8))
