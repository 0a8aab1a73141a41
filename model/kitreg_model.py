"""kitreg's output after the start-up offset search: the error budget.

With the loop closed and settled, the error amplifier holds FB where its input error is
nulled as far as the trim gives it:

    FB(code) - VREF = e_amp + T(code)
    T(code)         = W(code) - W(64),   W(code) = sum over set bits b of w_b (1 + eps_b)
    CMP             = (FB_seen - VREF > e_cmp)           the comparator, offset e_cmp
    VOUT            = FB(code found) / beta              beta = FB / VOUT, the divider

e_amp is the amplifier's offset with the trim at its mid code (64), w_b the trim's per-bit
weight (input-referred), eps_b its relative error, e_cmp the comparator's offset. The search
is the FSM's: from 64, MSB first, each trial bit is set and cleared when CMP = 1 (a higher
code raises FB). The comparator sees FB 750 ns after the code changed (two 2 MHz clocks a
bit, evaluation in the second one's low half), settled but for the fraction r_settle of the
last change:

    FB_seen(trial k) = FB(c_k) + r_settle (FB(c_k-1) - FB(c_k))

Inside the trim range the search ends where FB(c) < VREF + e_cmp < FB(c + 1), so

    VOUT - 1.2 V = (VREF / beta - 1.2 V) + (e_cmp - res) / beta,   0 <= res < w_0

the divider's ratio error, about twice the comparator's offset and the trim's residue; the
amplifier's offset is gone. Beyond the range the code ends at 0 or 127 and the rest of
e_amp stays at the output. Volts throughout.
"""
import numpy as np

BITS = 7
MID_CODE = 1 << (BITS - 1)
VOUT_NOMINAL = 1.2
BAND = 12e-3                  # VOUT within 1.2 V +- 12 mV


class ModelError(ValueError):
    """Parameters the model can't work with (a zero spread, a wrong shape)."""


def bits_of(code, bits=BITS):
    """(..., bits) array of 0/1: bit b of code in column b."""
    code = np.asarray(code, dtype=np.int64)
    return (code[..., None] >> np.arange(bits)) & 1


def trim_offset(code, weights):
    """T(code) = W(code) - W(64): the trim's input-referred shift from the mid code.
    weights: (bits,) or (n, bits) per-bit weights; code: scalar or (n,)."""
    w = np.asarray(weights, dtype=float)
    return np.sum(bits_of(code, w.shape[-1]) * w, axis=-1) - \
        np.sum(bits_of(MID_CODE, w.shape[-1]) * w, axis=-1)


def sar_search(fb_minus_vref, e_cmp, r_settle=0.0, bits=BITS):
    """The FSM's search, vectorised over draws.

    fb_minus_vref(code) -> settled FB - VREF at that code for every draw (code: (n,) ints);
    e_cmp: (n,) comparator offsets. The code before the first trial is 64 (the reset code,
    held through the wait), so the first decision sees a settled FB. Returns the codes
    found, (n,) ints."""
    e_cmp = np.atleast_1d(np.asarray(e_cmp, dtype=float))
    code = np.full(e_cmp.shape, 1 << (bits - 1), dtype=np.int64)
    previous = code.copy()
    for bit in range(bits - 1, -1, -1):
        settled = fb_minus_vref(code)
        seen = settled + r_settle * (fb_minus_vref(previous) - settled)
        cmp_high = seen > e_cmp
        previous = code.copy()
        code = np.where(cmp_high, code & ~(1 << bit), code)
        if bit > 0:
            code = code | (1 << (bit - 1))
    return code


def calibrated_vout(vref, beta, e_amp, weights, e_cmp, r_settle=0.0):
    """(VOUT, code) after the search for every draw: the equations of the module's head.
    vref: scalar; beta, e_amp, e_cmp: (n,); weights: (n, bits) or (bits,)."""
    beta = np.atleast_1d(np.asarray(beta, dtype=float))
    e_amp = np.atleast_1d(np.asarray(e_amp, dtype=float))
    w = np.asarray(weights, dtype=float)

    def fb_minus_vref(code):
        return e_amp + trim_offset(code, w)

    code = sar_search(fb_minus_vref, e_cmp, r_settle)
    vout = (vref + fb_minus_vref(code)) / beta
    return vout, code


def draw(params, n, seed):
    """n fixed-seed draws of the four errors around their nominal values:
    e_amp ~ N(e_amp_nom, sigma_amp), beta ~ beta_nom (1 + N(0, sigma_beta_rel)),
    e_cmp ~ N(e_cmp_nom, sigma_cmp), and per-bit weight errors eps from a normal with the
    mean and covariance of the weights' relative errors measured on mismatch samples
    (eps_cov, (bits, bits))."""
    for key in ("sigma_amp", "sigma_beta_rel", "sigma_cmp"):
        if not params[key] > 0:
            raise ModelError(f"spread {key} = {params[key]!r}: a spread must be above zero")
    cov = np.asarray(params["eps_cov"], dtype=float)
    if cov.shape != (BITS, BITS) or not np.all(np.diag(cov) > 0):
        raise ModelError("the trim weights' error covariance must be 7 x 7 with every "
                         "variance above zero")
    rng = np.random.default_rng(seed)
    e_amp = params["e_amp_nom"] + params["sigma_amp"] * rng.standard_normal(n)
    beta = params["beta_nom"] * (1 + params["sigma_beta_rel"] * rng.standard_normal(n))
    e_cmp = params["e_cmp_nom"] + params["sigma_cmp"] * rng.standard_normal(n)
    eps = rng.multivariate_normal(np.zeros(BITS), cov, size=n, method="eigh")
    weights = np.asarray(params["weights"], dtype=float) * (1 + eps)
    return {"e_amp": e_amp, "beta": beta, "e_cmp": e_cmp, "weights": weights}


def yield_of(params, n=2000, seed=1, drift=0.0):
    """Draws put through the search: (share in band in %, errors VOUT - 1.2 V, codes).
    drift (V) is added to every calibrated VOUT (the temperature's, code held)."""
    d = draw(params, n, seed)
    vout, code = calibrated_vout(params["vref"], d["beta"], d["e_amp"], d["weights"],
                                 d["e_cmp"], params.get("r_settle", 0.0))
    err = vout + drift - VOUT_NOMINAL
    return 100.0 * np.mean(np.abs(err) <= BAND), err, code


def worst(values):
    """(index, value) of the value of largest magnitude, keeping its sign; the first of
    equal magnitudes."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ModelError("no finite values to take the worst of")
    i = int(np.argmax(np.abs(v)))
    return i, float(v[i])
