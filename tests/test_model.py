"""Tests of the model (model/kitreg_model.py) and of the model bench's own readers
(benches/model_run.py): the search, the worst pick, the draws, and what the bench reads from
the kit and the core's netlist."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import kitreg_model as km  # noqa: E402
import model_run as mr  # noqa: E402

STEP = 0.32e-3
BINARY = STEP * (1 << np.arange(7))
VREF = 0.6


def search(e_amp, e_cmp=0.0, weights=BINARY, r_settle=0.0):
    vout, code = km.calibrated_vout(VREF, [0.5], [e_amp], weights, [e_cmp], r_settle)
    return int(code[0]), float(vout[0])


# ---------------------------------------------------------------- the search

@pytest.mark.parametrize("k", [0, 5, 37, 63, -1, -7, -40, -64])
def test_search_finds_the_known_code_both_signs(k):
    """FB - VREF = e_amp + (code - 64) step: with e_amp = -(k + 0.5) step the code whose FB
    sits just below VREF is 64 + k (half a step from either threshold)."""
    code, vout = search(-(k + 0.5) * STEP)
    assert code == 64 + k
    # inside the range the residue is half a step below VREF: VOUT = (VREF - step / 2) / beta
    assert vout == pytest.approx((VREF - 0.5 * STEP) / 0.5, abs=1e-9)


def test_search_brackets_the_comparator_threshold():
    """FB(code) < VREF + e_cmp < FB(code + 1): the comparator's offset moves the code."""
    e_amp, e_cmp = 1.1e-3, 0.3e-3
    code, _ = search(e_amp, e_cmp)
    fb = lambda c: e_amp + (c - 64) * STEP
    assert fb(code) < e_cmp < fb(code + 1)
    assert code == 61


@pytest.mark.parametrize("e_amp, code", [(30e-3, 0), (-30e-3, 127)])
def test_search_beyond_the_trim_range_ends_at_an_end_code(e_amp, code):
    got, vout = search(e_amp)
    assert got == code
    # the rest of the offset stays at the output
    assert vout == pytest.approx((VREF + e_amp + (code - 64) * STEP) / 0.5, abs=1e-9)


def test_search_tries_the_codes_of_the_fsm():
    """The trial codes, MSB first from 64, as the FSM runs them (e_amp placing code 64+5)."""
    tried = []

    def fb(code):
        tried.append(int(code[0]))
        return -(5.5 * STEP) + (code - 64) * STEP

    km.sar_search(fb, np.array([0.0]))
    # each bit asks FB at the trial code (and, for settling, at the code before it)
    trials = tried[0::2]
    assert trials == [64, 96, 80, 72, 68, 70, 69]


def test_search_sees_the_unsettled_fb():
    """With settling left (r_settle), a decision sees part of the last change: at 64 -> 32
    a large r_settle makes FB look higher and the search can end elsewhere."""
    settled, _ = search(-(20.5) * STEP)
    unsettled, _ = search(-(20.5) * STEP, r_settle=0.9)
    assert settled == 84
    assert unsettled != settled


def test_trim_offset_is_zero_at_mid_code_and_binary():
    assert km.trim_offset(64, BINARY) == pytest.approx(0.0)
    assert km.trim_offset(65, BINARY) == pytest.approx(STEP)
    assert km.trim_offset(0, BINARY) == pytest.approx(-64 * STEP)


# ---------------------------------------------------------------- worst pick and draws

@pytest.mark.parametrize("values, index, value", [
    ([2.0, -5.0], 1, -5.0), ([-5.0, 2.0], 0, -5.0),
    ([5.0, -2.0], 0, 5.0), ([-2.0, 5.0], 1, 5.0),
    ([0.1, -0.3, 0.2], 1, -0.3)])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, index, value):
    assert km.worst(values) == (index, value)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(km.ModelError):
        km.worst([])
    with pytest.raises(km.ModelError):
        km.worst([1.0, float("nan")])


def params(**over):
    p = {"vref": VREF, "beta_nom": 0.5, "e_amp_nom": 0.2e-3, "weights": BINARY,
         "e_cmp_nom": 0.0, "sigma_amp": 1.3e-3, "sigma_beta_rel": 4e-4,
         "sigma_cmp": 0.5e-3, "eps_cov": np.eye(7) * 1e-4, "r_settle": 0.0}
    p.update(over)
    return p


@pytest.mark.parametrize("key", ["sigma_amp", "sigma_beta_rel", "sigma_cmp"])
def test_a_zero_spread_fails(key):
    with pytest.raises(km.ModelError):
        km.yield_of(params(**{key: 0.0}))


def test_a_zero_trim_step_spread_fails():
    with pytest.raises(km.ModelError):
        km.yield_of(params(eps_cov=np.zeros((7, 7))))


def test_draws_are_fixed_by_their_seed():
    a = km.yield_of(params(), n=200, seed=5)[1]
    b = km.yield_of(params(), n=200, seed=5)[1]
    c = km.yield_of(params(), n=200, seed=6)[1]
    assert np.array_equal(a, b)
    assert not np.array_equal(a, c)


def test_yield_in_band_and_the_divider_fault_out_of_band():
    y, err, _ = km.yield_of(params(), n=2000, seed=1)
    assert y == 100.0
    # twice the comparator's offset and the divider's ratio error stay: sigma about 1.1 mV
    assert 0.8e-3 < np.std(err) < 1.5e-3
    y3, err3, _ = km.yield_of(params(beta_nom=6 / 13), n=2000, seed=1)
    assert y3 == 0.0
    assert np.mean(err3) == pytest.approx(0.1, abs=2e-3)


def test_the_amplifier_offset_is_removed_only_within_the_range():
    # an offset larger than the trim's 20 mV reaches the output
    y, err, code = km.yield_of(params(e_amp_nom=40e-3, sigma_amp=1e-4), n=500, seed=2)
    assert np.all(code == 0)
    assert y == 0.0


# ---------------------------------------------------------------- the bench's readers

HEADER = """* tt
.lib {d}/cornerMOSlv.lib mos_tt
.lib {d}/cornerMOShv.lib mos_tt
.lib {d}/cornerRES.lib res_typ
.lib {d}/cornerCAP.lib cap_typ
.lib {d}/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def kit_dir(tmp_path, sections=("mos_tt", "mos_tt_mismatch", "res_typ", "res_typ_mismatch",
                                "cap_typ", "cap_typ_mismatch")):
    for lib in mr.MISMATCH_LIBS:
        (tmp_path / lib).write_text("\n".join(f".LIB {s}\n.ENDL {s}" for s in sections))
    return tmp_path


def test_mismatch_header_swaps_sections_and_seed(tmp_path):
    d = kit_dir(tmp_path)
    out = mr.mismatch_header(HEADER.format(d=d), 101)
    assert f".lib {d}/cornerMOSlv.lib mos_tt_mismatch" in out
    assert f".lib {d}/cornerRES.lib res_typ_mismatch" in out
    assert f".lib {d}/cornerDIO.lib dio_tt" in out
    assert "seed=101" in out and "seed=1 " not in out


def test_mismatch_header_without_the_section_fails(tmp_path):
    d = kit_dir(tmp_path, sections=("mos_tt", "res_typ", "cap_typ"))
    with pytest.raises(mr.BenchError):
        mr.mismatch_header(HEADER.format(d=d), 101)


def test_mismatch_header_without_a_seed_fails(tmp_path):
    d = kit_dir(tmp_path)
    with pytest.raises(mr.BenchError):
        mr.mismatch_header(HEADER.format(d=d).replace("seed=1 ", ""), 101)


def dac_netlist(per_bit=(1, 2, 4, 8, 16, 32, 64), reference=96, w="0.5u"):
    lines, k = [], 0
    for b, n in enumerate(per_bit):
        for _ in range(n):
            lines.append(f"X{k} xdac_d{b} xdac_rd VSS VSS sg13_lv_nmos ad=0.17p w={w} l=100u "
                         "pre_layout=0")
            k += 1
    for _ in range(reference):
        lines.append(f"X{k} xdac_rd xdac_rd VSS VSS sg13_lv_nmos w=0.5u l=100u pre_layout=0")
        k += 1
    return "\n".join(lines)


def test_dac_units_reads_the_binary_array():
    assert mr.dac_units(dac_netlist()) == ("0.5u", "100u", [1, 2, 4, 8, 16, 32, 64], 96)


def test_dac_units_refuses_a_broken_array_or_mixed_sizes():
    with pytest.raises(mr.BenchError):
        mr.dac_units(dac_netlist(per_bit=(1, 2, 4, 8, 16, 32, 63)))
    mixed = dac_netlist() + "\nX999 xdac_d0 xdac_rd VSS VSS sg13_lv_nmos w=1u l=100u"
    with pytest.raises(mr.BenchError):
        mr.dac_units(mixed)
    with pytest.raises(mr.BenchError):
        mr.dac_units("* no DAC here")


def test_unit_sigma_and_covariance():
    consts = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    s = mr.unit_sigma(consts, 0.5e-6, 100e-6, 10.0)
    # 10 /V x 3.9 mV / sqrt(50), 0.5% / sqrt(50), 4 nm / 0.5 um, 2 nm / 100 um
    expect = np.sqrt((10 * 0.0039 / np.sqrt(50)) ** 2 + (0.005 / np.sqrt(50)) ** 2
                     + (4e-9 / 0.5e-6) ** 2 + (2e-9 / 100e-6) ** 2)
    assert s == pytest.approx(expect)
    cov = mr.trim_eps_cov(s, [1, 2, 4, 8, 16, 32, 64], 96)
    assert cov[0, 0] == pytest.approx(s ** 2 * (1 + 1 / 96))
    assert cov[6, 6] == pytest.approx(s ** 2 * (1 / 64 + 1 / 96))
    assert cov[0, 6] == pytest.approx(s ** 2 / 96)


@pytest.mark.parametrize("text, value", [("0.5u", 0.5e-6), ("100u", 1e-4), ("2e-6", 2e-6),
                                         ("1meg", 1e6)])
def test_si_value(text, value):
    assert mr.si_value(text) == pytest.approx(value)


def test_si_value_refuses_garbage():
    with pytest.raises(mr.BenchError):
        mr.si_value("0.5x")


def test_read_table_checks_columns_rows_and_numbers(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" v-sweep dfb v(vout)\n 0 1e-3 1.2\n 1 2e-3 1.2\n")
    t = mr.read_table(p, ["dfb", "v(vout)"], rows=2)
    assert list(t["dfb"]) == [1e-3, 2e-3]
    with pytest.raises(mr.BenchError):
        mr.read_table(p, ["dfb", "v(vout)"], rows=3)
    with pytest.raises(mr.BenchError):
        mr.read_table(p, ["v(vout)", "dfb"])
    p.write_text(" v-sweep dfb v(vout)\n 0 1e-3 1.2\n 1 nan 1.2\n")
    with pytest.raises(mr.BenchError):
        mr.read_table(p, ["dfb", "v(vout)"])
    p.write_text(" v-sweep dfb v(vout)\n 0 1e-3\n")
    with pytest.raises(mr.BenchError):
        mr.read_table(p, ["dfb", "v(vout)"])


def test_echoed_wants_each_name_once_and_a_number():
    assert mr.echoed("a = 1\nb = 2e-3\n", ["a", "b"]) == {"a": 1.0, "b": 2e-3}
    with pytest.raises(mr.BenchError):
        mr.echoed("a = 1\n", ["a", "b"])
    with pytest.raises(mr.BenchError):
        mr.echoed("a = 1\na = 2\n", ["a"])
    with pytest.raises(mr.BenchError):
        mr.echoed("a = x\n", ["a"])


def test_weights_from_single_bit_codes():
    dfb = {0: -20e-3}
    for b in range(7):
        dfb[1 << b] = -20e-3 + BINARY[b]
    assert np.allclose(mr.weights_of(dfb), BINARY)
