"""Tests of the calibration bench's own measurement code (benches/cal.py)."""
import re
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


def bit_of(code, k):
    """What the decks' bit decoder computes, in Python, from its own text."""
    return (code + 0.5) // (1 << k) - 2 * ((code + 0.5) // (2 << k))


@pytest.mark.parametrize("code", [0, 1, 37, 63, 64, 100, 127])
def test_code_drive_decodes_every_bit(code):
    drive = cal.code_drive()
    for k in range(7):
        line = next(ln for ln in drive.splitlines() if ln.startswith(f"BT{k} "))
        assert f"/{1 << k}) - 2*floor((v(code)+0.5)/{2 << k}))" in line
        assert bit_of(code, k) == (code >> k) & 1
    assert "BN6 n6_s 0 V = v(vout)*(1 - (floor((v(code)+0.5)/64)" in drive
    assert "RT0 t0_s t0 1k" in drive and "RN0 n0_s n0 1k" in drive


def pwl_values(expr):
    """The values at points 0, 1, ... of a 'pwl(v(p), 0, y0, 1, y1, ...)' expression."""
    m = re.fullmatch(r"pwl\(v\(p\), (.*)\)", expr)
    nums = [float(x) for x in m.group(1).split(", ")]
    assert nums[0::2] == list(range(len(nums) // 2))
    return nums[1::2]


def test_sweep_path_visits_every_code_leaving_0_in_steps():
    path = cal.sweep_path()
    codes = [c for c, _ in path]
    assert len(path) == 128 + 1 + cal.LEAD_STEPS - 1
    assert codes[:3] == [64, 63, 62] and codes[64:66] == [0, None]
    assert codes[65:65 + cal.LEAD_STEPS - 1] == [None] * (cal.LEAD_STEPS - 1)
    assert codes[64 + cal.LEAD_STEPS:] == list(range(64, 128))
    assert sorted(c for c in codes[1:] if c is not None) == list(range(128))
    for c, drives in path:
        if c is not None:
            assert drives == [(c >> k) & 1 for k in range(7)]
    # from code 0 to 64 only the MSB moves, in equal steps
    lead = [d for _, d in path[64:65 + cal.LEAD_STEPS]]
    assert [d[6] for d in lead] == pytest.approx(
        [i / cal.LEAD_STEPS for i in range(cal.LEAD_STEPS + 1)])
    assert all(d[:6] == [0] * 6 for d in lead)


def test_code_drive_follows_the_path():
    path = cal.sweep_path()
    drive = cal.code_drive(path=path)
    for k in range(7):
        bt = re.search(rf"^BT{k} t{k}_s 0 V = v\(vout\)\*(.*)$", drive, re.M).group(1)
        assert pwl_values(bt) == [d[k] for _, d in path]
        assert f"BN{k} n{k}_s 0 V = v(vout)*(1 - {bt})" in drive


def test_code_sweep_deck_follows_the_path_at_the_calibration_load():
    deck = cal.code_sweep_deck("h.spice", "n.spice", "codes.txt", "states.txt")
    path = cal.sweep_path()
    assert "VCODE" not in deck and "VIL   il 0 dc 0\n" in deck
    code = re.search(r"^VPATH p 0 dc 0\nBCODE code 0 V = (.*)$", deck, re.M).group(1)
    assert pwl_values(code) == [-1 if c is None else c for c, _ in path]
    assert f"\ndc vpath 0 {len(path) - 1} 1\n" in deck
    assert "wrdata codes.txt v(fb) v(vref) v(vout) v(code) v(il)\nwrdata states.txt all\n" in deck


def test_load_current_picks_each_load():
    expr = cal.load_current()
    assert expr.startswith("(v(il) < 0.5 ? 0.0005 : (v(il) < 1.5 ? 0.0001 : 0.001))")
    assert cal.LOADS[cal.LOAD_LIGHT] == 0.1e-3 and cal.LOADS[cal.LOAD_HEAVY] == 1e-3


def test_dc_deck_sets_the_code_and_load():
    deck = cal.dc_deck("h.spice", "n.spice", 37, cal.LOAD_HEAVY, ".nodeset v(vout)=1.2")
    assert "VCODE code 0 dc 37\nVIL   il 0 dc 2\n" in deck
    assert "XCORE vin 0 vout fb vref en_vin ib_ea ib_dac t6 t5 t4 t3 t2 t1 t0 n6 n5" in deck
    assert ".nodeset v(vout)=1.2" in deck and "\nop\n" in deck and "rshunt=1e12" in deck
    with pytest.raises(cal.BenchError):
        cal.dc_deck("h.spice", "n.spice", 128, 0)


def code_table(vo=lambda c: 1.19 + c * 1e-4, path=None, swap=None, last=""):
    """A code sweep's table as ngspice writes it: a header, then the path index and v(fb),
    v(vref), v(vout), v(code), v(il) at every point of the path (code -1 between codes, the
    mid code's first point 1 mV off); `swap` exchanges two rows, `last` replaces the last."""
    codes = [-1 if c is None else c for c, _ in (cal.sweep_path() if path is None else path)]
    rows = []
    for p, c in enumerate(codes):
        v = vo(max(c, 0)) + (1e-3 if p == 0 else 0)
        rows.append(f" {p} {v / 2:.9e} 6.0e-01 {v:.9e} {c:.6e} 0.0")
    if swap:
        i, j = swap
        rows[i], rows[j] = rows[j], rows[i]
    if last:
        rows[-1] = last
    return " v-sweep v(fb) v(vref) v(vout) v(code) v(il)\n" + "\n".join(rows) + "\n"


def test_parse_code_table_known_answer():
    points = cal.parse_code_table(code_table())
    assert len(points) == 128 and set(points) == {(c, 0) for c in range(128)}
    # the mid code's later point, continued, not the sweep's first
    assert points[(64, 0)]["vo"] == pytest.approx(1.1964)
    assert points[(64, 0)]["dfb"] == pytest.approx(1.1964 / 2 - 0.6)     # FB - VREF
    assert points[(0, 0)]["vo"] == pytest.approx(1.19)


@pytest.mark.parametrize("text, match", [
    (code_table(path=cal.sweep_path()[:-1]), "143 of 144 points"),
    (code_table(swap=(10, 11)), "at code 53, load index 0 where the sweep is at code 54"),
    (code_table(swap=(64, 65)), "at code -1, load index 0 where the sweep is at code 0"),
    (code_table(last=" 143 0.6 0.6 1.2 127.0 1.0"), "load index 1 where"),
    (code_table(last=" 143 0.6 0.6 1.2 126.5 0.0"), "at code 126.5"),
    (code_table(last=" 143 0.6 0.6 1.2 127.0"), "5 of 6 columns"),
    (code_table(last=" 143 0.6 0.6 1.2x 127.0 0.0"), "not numbers"),
    (code_table(last=" 143 0.6 0.6 nan 127.0 0.0"), "not finite"),
    ("", "no rows"),
])
def test_parse_code_table_fails_on_a_bad_table(text, match):
    with pytest.raises(cal.BenchError, match=match):
        cal.parse_code_table(text)


def test_parse_code_table_needs_every_code():
    path = cal.sweep_path()[:60] + cal.sweep_path()[-3:]
    with pytest.raises(cal.BenchError, match="lacks 65 codes, the first 0"):
        cal.parse_code_table(code_table(path=path), path)


def test_check_live_refuses_the_dead_state():
    points = cal.parse_code_table(code_table())
    cal.check_live(points, "sweep")
    points[(3, 0)]["vo"] = 2e-9
    with pytest.raises(cal.BenchError, match="code 3, load index 0"):
        cal.check_live(points, "sweep")
    points[(3, 0)]["vo"] = 1.45
    with pytest.raises(cal.BenchError, match="outside"):
        cal.check_live(points, "sweep")


def test_parse_state_at_takes_that_codes_last_point():
    text = (CASES / "code_states.txt").read_text()
    state = cal.parse_state_at(text, 1)
    assert state == {"cen": 1.2, "code": 1.0, "fb": pytest.approx(0.58063), "p": 3.0,
                     "vin_s": 3.3, "vout": pytest.approx(1.16126),
                     "xcore.xdac_ca": pytest.approx(0.4781)}
    assert cal.parse_state_at(text, 2)["vout"] == pytest.approx(1.16192)
    assert cal.parse_state_at(text, 0)["xcore.xdac_ca"] == pytest.approx(0.72)
    lines = cal.nodeset_lines(state, digits=10)
    assert lines == (".nodeset v(cen)=1.2\n.nodeset v(fb)=0.58063\n.nodeset v(vout)=1.16126\n"
                     ".nodeset v(xcore.xdac_ca)=0.4781")


def test_parse_state_at_fails_on_a_bad_table():
    text = (CASES / "code_states.txt").read_text()
    with pytest.raises(cal.BenchError, match="no point at code 5"):
        cal.parse_state_at(text, 5)
    head, *rows = text.splitlines()
    with pytest.raises(cal.BenchError, match="10 of 11 columns"):
        cal.parse_state_at("\n".join([head] + rows[:-1] + [rows[-1].rsplit(" ", 2)[0]]), 2)
    with pytest.raises(cal.BenchError, match="not a number"):
        cal.parse_state_at("\n".join([head, rows[3].replace("1.1612600000e+00", "1.16x")]), 1)
    with pytest.raises(cal.BenchError, match="not finite"):
        cal.parse_state_at("\n".join([head, rows[3].replace("1.1612600000e+00", "nan")]), 1)
    with pytest.raises(cal.BenchError, match="code is not a number"):
        cal.parse_state_at("\n".join([head, rows[3].replace(" 1.0000000000e+00 ", " one ")]),
                           1)
    with pytest.raises(cal.BenchError, match="no code or vout"):
        cal.parse_state_at(text.replace(" code ", " cod2 "), 1)
    with pytest.raises(cal.BenchError, match="no code or vout"):
        cal.parse_state_at("", 1)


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


def test_found_code_deck_sweeps_the_loads_then_from_the_corner():
    deck = cal.found_code_deck("h.spice", "n.spice", 62, 27.0, [-20.0, 85.0],
                               ["l.txt", "a.txt", "b.txt"], ".nodeset v(vout)=1.2")
    assert (".control\ndc vil 0 2 1\nwrdata l.txt v(vout) v(fb) v(vref)\n"
            "dc temp 27 -20 -4.7\nwrdata a.txt v(vout) v(fb) v(vref)\n"
            "dc temp 27 85 4.833333333\nwrdata b.txt v(vout) v(fb) v(vref)\n.endc\n") in deck
    assert ".nodeset v(vout)=1.2" in deck and "VCODE code 0 dc 62\nVIL   il 0 dc 0\n" in deck
    one = cal.found_code_deck("h.spice", "n.spice", 62, 85.0, [-20.0], ["l.txt", "s.txt"])
    assert "\ndc temp 85 -20 -5\nwrdata s.txt v(vout) v(fb) v(vref)\n.endc" in one
    with pytest.raises(cal.BenchError, match="2 tables"):
        cal.found_code_deck("h.spice", "n.spice", 62, 27.0, [-20.0, 85.0], ["l.txt", "a.txt"])


LOADS_TABLE = """ 0.0e+00 1.1985336e+00 0.0e+00 5.9973077e-01 0.0e+00 5.9999998e-01
 1.0e+00 1.1985684e+00 1.0e+00 5.9974816e-01 1.0e+00 5.9999998e-01
 2.0e+00 1.1985122e+00 2.0e+00 5.9972007e-01 2.0e+00 5.9999998e-01
"""


def test_parse_load_sweep_known_answer():
    points = cal.parse_load_sweep(LOADS_TABLE)
    assert [p["vo"] for p in points] == pytest.approx([1.1985336, 1.1985684, 1.1985122])
    assert points[cal.LOAD_HEAVY]["dfb"] == pytest.approx(5.9972007e-01 - 5.9999998e-01)


@pytest.mark.parametrize("text, match", [
    ("\n".join(LOADS_TABLE.splitlines()[:2]), "2 of 3 points"),
    ("\n".join(LOADS_TABLE.splitlines()[::-1]), "row 0 is at load index 2"),
    (LOADS_TABLE.replace("1.1985684e+00", "1.19856x"), "not numbers"),
    (LOADS_TABLE.replace("1.1985684e+00", "inf"), "not finite"),
    ("\n".join(r.rsplit(" ", 1)[0] for r in LOADS_TABLE.splitlines()), "5 of 6"),
    ("", "0 of 3"),
])
def test_parse_load_sweep_fails_on_a_bad_table(text, match):
    with pytest.raises(cal.BenchError, match=match):
        cal.parse_load_sweep(text)


SWEEP = """85 1.2011 85 0.60030 85 0.6
32.5 1.2007 32.5 0.60020 32.5 0.6
-20 1.2005 -20 0.60029 -20 0.59999
"""


def test_parse_sweep_takes_both_ends():
    first, last = cal.parse_sweep(SWEEP, 85.0, -20.0, 3)
    assert first["vo"] == pytest.approx(1.2011) and last["vo"] == pytest.approx(1.2005)
    assert last["dfb"] == pytest.approx(0.60029 - 0.59999)   # FB - VREF, not VREF - FB
    assert first["dfb"] == pytest.approx(0.60030 - 0.6)


@pytest.mark.parametrize("text, t_from, t_to, points, match", [
    (SWEEP, -20.0, 85.0, 3, "at 85 C where -20 C"),           # swept the wrong way
    (SWEEP, 85.0, -20.0, 4, "3 of 4 points"),                   # cut short
    (SWEEP.replace("-20 1.2005", "-20 nan?"), 85.0, -20.0, 3, "not numbers"),
    (SWEEP.replace("-20 1.2005", "-20 nan"), 85.0, -20.0, 3, "not finite"),
    ("\n".join(r.rsplit(" ", 2)[0] for r in SWEEP.splitlines()) + "\n", 85.0, -20.0, 3,
     "4 of 6"),
    ("", 85.0, -20.0, 3, "0 of 3"),
])
def test_parse_sweep_fails_on_a_bad_table(text, t_from, t_to, points, match):
    with pytest.raises(cal.BenchError, match=match):
        cal.parse_sweep(text, t_from, t_to, points)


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
    lines = cal.nodeset_lines({"vout": 1.2003, "en_s": 1.2, "fb": 0.6, "code": 64, "il": 0,
                               "p": 70})
    assert lines == ".nodeset v(fb)=0.6\n.nodeset v(vout)=1.2003"
    assert cal.nodeset_lines({"vout": 1.2003456789}) == ".nodeset v(vout)=1.20035"
    assert cal.nodeset_lines({"vout": 1.2003456789}, 10) == ".nodeset v(vout)=1.200345679"


def test_startup_deck_raises_en_and_writes_the_table():
    deck = cal.startup_deck("h.spice", "n.spice", "startup.txt")
    assert "VENS  en_s 0 dc 0 pwl(0 0 0.2u 0 0.205u {vlogic})" in deck
    assert "wrdata startup.txt all" in deck and "\nop\n" not in deck
    assert "VCODE code 0 dc 64\n" in deck and "option temp" not in deck
    assert ".options interp klu\n.control\noptran 0 0 0 20n 20u 10u\ntran 0.25u 2.5u 0 2n\n" in deck
    second = cal.startup_deck("h.spice", "n.spice", "startup1.txt", cal.STARTUP_SOLVERS[1])
    assert ".options interp \n.control\ntran 0.25u 2.5u 0 2n\n" in second
    assert "optran" not in second and "wrdata startup1.txt all" in second
