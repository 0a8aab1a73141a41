"""Tests of the calibration bench's own measurement code (benches/cal.py)."""
from pathlib import Path

import pytest

import cal

CASES = Path(__file__).parent / "cases"


def linear_fb(target):
    """A trim whose FB crosses VREF between target and target + 1 (FB rises with the code)."""
    return lambda code: code > target


@pytest.mark.parametrize("target", [0, 1, 37, 63, 64, 100, 126, 127])
def test_search_finds_the_crossing(target):
    code, tried = cal.sar_search(linear_fb(target))
    assert code == target
    assert tried[0] == 64 and len(tried) == 7


def test_search_order_is_msb_first():
    _, tried = cal.sar_search(linear_fb(37))
    # 64 (above: clear), 32 (below: keep), 48, 40, 36, 38, 37
    assert tried == [64, 32, 48, 40, 36, 38, 37]


def test_swapped_sign_does_not_converge():
    # the rule for dFB/dcode > 0 applied to a trim of the other sign runs to an end code
    falling = lambda code: code < 37          # FB above VREF at low codes
    code, _ = cal.sar_search(falling, fb_rises_with_code=True)
    assert code in (0, 127)
    code, _ = cal.sar_search(falling, fb_rises_with_code=False)
    assert code in (36, 37)


def test_parse_figures_known_answer():
    text = (CASES / "ngspice_ok.txt").read_text()
    got = cal.parse_figures(text, ["dfb", "vo"])
    assert got == {"dfb": pytest.approx(-0.000412), "vo": pytest.approx(1.19913)}


def test_parse_figures_garbled_fails():
    with pytest.raises(cal.BenchError, match="not a number"):
        cal.parse_figures((CASES / "ngspice_garbled.txt").read_text(), ["dfb", "vo"])


def test_parse_figures_missing_fails():
    with pytest.raises(cal.BenchError, match="not printed: vo"):
        cal.parse_figures((CASES / "ngspice_missing.txt").read_text(), ["dfb", "vo"])


def test_parse_figures_twice_fails():
    with pytest.raises(cal.BenchError, match="twice"):
        cal.parse_figures("vo = 1.2\nvo = 1.3\n", ["vo"])


def test_parse_figures_nan_fails():
    with pytest.raises(cal.BenchError, match="finite"):
        cal.parse_figures("vo = nan\n", ["vo"])


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_worst_keeps_sign_in_both_orders(values):
    assert cal.worst(values) == -3.0


@pytest.mark.parametrize("values", [[1.5, -0.5], [-0.5, 1.5]])
def test_worst_positive_in_both_orders(values):
    assert cal.worst(values) == 1.5


def test_worst_of_nothing_fails():
    with pytest.raises(cal.BenchError):
        cal.worst([])


@pytest.mark.parametrize("temp, expected", [(-20, [85.0]), (85, [-20.0]), (27, [-20.0, 85.0])])
def test_drift_temperatures(temp, expected):
    assert cal.drift_temperatures(temp) == expected


def test_trim_params_mid_code():
    line = cal.trim_params(64)
    assert "rth6=1k rtl6=1e12" in line
    for k in range(6):
        assert f"rth{k}=1e12 rtl{k}=1k" in line


def test_trim_params_lsb_and_range():
    assert "rth0=1k" in cal.trim_params(1) and "rth1=1e12" in cal.trim_params(1)
    with pytest.raises(cal.BenchError):
        cal.trim_params(128)
    with pytest.raises(cal.BenchError):
        cal.trim_params(-1)


def test_dc_deck_ties_each_bit_and_its_complement():
    deck = cal.dc_deck("h.spice", "n.spice", 64, 0.5e-3)
    assert "RTH6 t6 vout {rth6}" in deck and "RNH6 n6 vout {rtl6}" in deck
    assert "XCORE vin 0 vout fb vref en_vin ib_ea ib_dac t6 t5 t4 t3 t2 t1 t0 n6 n5" in deck
    assert "option temp" not in deck and "\nop\n" in deck


@pytest.mark.parametrize("t_from, t_to, step, points", [
    (27.0, 85.0, 58.0 / 12, 13),      # 12 steps of 4.83 C, not 11 of 5 and one short
    (27.0, -20.0, -47.0 / 10, 11),
    (85.0, -20.0, -5.0, 22),          # a whole number of 5 C steps: no extra point
    (-20.0, 85.0, 5.0, 22),
])
def test_temp_sweep_steps(t_from, t_to, step, points):
    got_step, got_points = cal.temp_sweep(t_from, t_to)
    assert got_step == pytest.approx(step, rel=1e-12) and got_points == points


def test_temp_sweep_refuses_an_empty_span_or_step():
    with pytest.raises(cal.BenchError):
        cal.temp_sweep(27.0, 27.0)
    with pytest.raises(cal.BenchError):
        cal.temp_sweep(27.0, 85.0, 0.0)


def test_sweep_deck_sweeps_from_the_corner():
    deck = cal.sweep_deck("h.spice", "n.spice", 62, 0.5e-3, 85.0, -20.0, "s.txt",
                          ".nodeset v(vout)=1.2")
    assert "\ndc temp 85 -20 -5\nwrdata s.txt v(vout) v(fb) v(vref)\n" in deck
    assert ".nodeset v(vout)=1.2" in deck and "rth1=1k" in deck and "rth0=1e12" in deck


SWEEP = """85 1.2011 85 0.60030 85 0.6
32.5 1.2007 32.5 0.60020 32.5 0.6
-20 1.2005 -20 0.60029 -20 0.59999
"""


def test_parse_sweep_end_takes_the_last_point():
    end = cal.parse_sweep_end(SWEEP, -20.0, 3)
    assert end["vo"] == pytest.approx(1.2005)
    assert end["dfb"] == pytest.approx(0.60029 - 0.59999)   # FB - VREF, not VREF - FB


@pytest.mark.parametrize("text, t_to, points, match", [
    (SWEEP, 85.0, 3, "ends at -20"),                       # swept the wrong way
    (SWEEP, -20.0, 4, "3 of 4 points"),                    # cut short
    (SWEEP.replace("-20 1.2005", "-20 nan?"), -20.0, 3, "not numbers"),
    (SWEEP.replace("-20 1.2005", "-20 nan"), -20.0, 3, "not finite"),
    ("\n".join(r.rsplit(" ", 2)[0] for r in SWEEP.splitlines()) + "\n", -20.0, 3, "4 of 6"),
    ("", -20.0, 3, "0 of 3"),
])
def test_parse_sweep_end_fails_on_a_bad_table(text, t_to, points, match):
    with pytest.raises(cal.BenchError, match=match):
        cal.parse_sweep_end(text, t_to, points)


def test_check_log_accepts_recovered_homotopy():
    cal.check_log((CASES / "ngspice_gmin_warning.txt").read_text(), "op.sp")


def test_check_log_fails_on_failed_op():
    with pytest.raises(cal.BenchError, match="Transient op failed"):
        cal.check_log((CASES / "ngspice_op_failed.txt").read_text(), "op.sp")


def test_check_log_fails_on_failed_measure():
    with pytest.raises(cal.BenchError, match="failed!"):
        cal.check_log(" meas tran tdone when v(done)=0.6 rise=1 failed!\n", "w.sp")


def test_parse_final_state_takes_the_last_row():
    state = cal.parse_final_state((CASES / "startup_table.txt").read_text())
    assert state == {"cen": 1.2, "fb": pytest.approx(0.6004), "vout": pytest.approx(1.2008),
                     "xbias.x": pytest.approx(3.59), "vin_s": 3.6}


def test_parse_final_state_short_row_fails():
    text = (CASES / "startup_table.txt").read_text().rstrip("\n")
    text = text.rsplit(" ", 1)[0] + "\n"
    with pytest.raises(cal.BenchError, match="columns"):
        cal.parse_final_state(text)


def test_parse_final_state_garbled_or_empty_fails():
    with pytest.raises(cal.BenchError, match="no rows"):
        cal.parse_final_state("time vout\n")
    with pytest.raises(cal.BenchError, match="not a number"):
        cal.parse_final_state("time vout\n0 1.2\n1e-5 1.2x\n")
    with pytest.raises(cal.BenchError, match="no vout"):
        cal.parse_final_state("time fb\n0 0.6\n")


def test_nodeset_lines_leave_out_sources():
    lines = cal.nodeset_lines({"vout": 1.2003, "en_s": 1.2, "fb": 0.6})
    assert lines == ".nodeset v(fb)=0.6\n.nodeset v(vout)=1.2003"


def test_startup_deck_raises_en_and_writes_the_table():
    deck = cal.startup_deck("h.spice", "n.spice", "startup.txt")
    assert "VENS  en_s 0 dc 0 pwl(0 0 0.2u 0 0.205u {vlogic})" in deck
    assert "wrdata startup.txt all" in deck and "\nop\n" not in deck
    assert "rth6=1k rtl6=1e12" in deck and "option temp" not in deck
    assert ".options interp klu\n.control\noptran 0 0 0 20n 20u 10u\ntran 0.25u 2.5u 0 2n\n" in deck
    second = cal.startup_deck("h.spice", "n.spice", "startup1.txt", cal.STARTUP_SOLVERS[1])
    assert ".options interp \n.control\ntran 0.25u 2.5u 0 2n\n" in second
    assert "optran" not in second and "wrdata startup1.txt all" in second
