"""rules.py: LU.b and wide-line space on small layouts."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", RULES)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, CONT, PSD, NWELL, GATPOLY = (1, 0), (6, 0), (14, 0), (31, 0), (5, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(tmp_path, shapes, dbu=0.001, name="t.gds"):
    # shapes: (layer, x1, y1, x2, y2) in um
    ly = db.Layout()
    ly.dbu = dbu
    top = ly.create_cell("TOP")
    for lp, x1, y1, x2, y2 in shapes:
        top.shapes(ly.layer(*lp)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    ly.write(str(path))
    return str(path)


def run(path, capsys, top="TOP"):
    rc = rules.main(["rules.py", path, top])
    out = capsys.readouterr().out
    counts = dict(line.split(" = ") for line in out.splitlines()
                  if not line.startswith(("Total elapsed time", "cpu_s")))
    return rc, {k: int(v) for k, v in counts.items()}


def tie(x, y):
    # 1 um p+ tap outside any well, one contact
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# LU.b: tie right edge at x = 1; distances from there

def test_lub_near_passes(tmp_path, capsys):
    # far side 19.5 um from the tie
    rc, c = run(gds(tmp_path, tie(0, 0) + nplus(20.0, 0, 20.5, 1)), capsys)
    assert rc == 0 and c["lub_violations"] == 0


def test_lub_far_fails(tmp_path, capsys):
    # near side 20.5 um from the tie
    rc, c = run(gds(tmp_path, tie(0, 0) + nplus(21.5, 0, 22.0, 1)), capsys)
    assert rc == 0 and c["lub_violations"] == 1


def test_lub_far_part_of_strip_fails(tmp_path, capsys):
    # 5..30 um from the tie: the near part hides it from a whole-piece reading
    rc, c = run(gds(tmp_path, tie(0, 0) + nplus(6, 0, 31, 1)), capsys)
    assert rc == 0 and c["lub_violations"] == 1


def test_lub_corner_is_round(tmp_path, capsys):
    # 14.5 um each way from the tie's corner: 20.5 um, inside a square reach
    rc, c = run(gds(tmp_path, tie(0, 0) + nplus(15.5, 15.5, 16, 16)), capsys)
    assert c["lub_violations"] == 1
    rc, c = run(gds(tmp_path, tie(0, 0) + nplus(14.5, 14.5, 15, 15)), capsys)
    assert c["lub_violations"] == 0    # 19.8 um


def test_lub_tie_needs_contact(tmp_path, capsys):
    # p+ 4 um from the N+ but no contact; the contacted tie is 40 um away
    near = [(ACTIV, 30, 5, 31, 6), (PSD, 29.9, 4.9, 31.1, 6.1)]
    shapes = tie(0, -40) + near + nplus(35, 5, 35.5, 6)
    rc, c = run(gds(tmp_path, shapes), capsys)
    assert c["lub_violations"] == 1
    shapes += [(CONT, 30.42, 5.42, 30.58, 5.58)]
    rc, c = run(gds(tmp_path, shapes), capsys)
    assert c["lub_violations"] == 0


def test_lub_tie_in_nwell_does_not_count(tmp_path, capsys):
    shapes = tie(0, 0) + [(NWELL, -1, -1, 2, 2)] + nplus(5, 0, 5.5, 1)
    shapes += tie(0, 40)        # keeps pSD and Cont present elsewhere
    rc, c = run(gds(tmp_path, shapes), capsys)
    assert c["lub_violations"] == 1


def test_lub_ntap_in_nwell_is_not_nplus(tmp_path, capsys):
    shapes = tie(0, 0) + [(NWELL, 40, 0, 45, 5)] + nplus(41, 1, 42, 2)
    rc, c = run(gds(tmp_path, shapes), capsys)
    assert c["lub_violations"] == 0


def test_lub_missing_psd_exits(tmp_path, capsys):
    rc = rules.main(["rules.py", gds(tmp_path, nplus(0, 0, 1, 1) + [(CONT, 0.4, 0.4, 0.56, 0.56)]),
                     "TOP"])
    assert rc != 0
    assert "pSD" in capsys.readouterr().err


def test_lub_missing_activ_exits(tmp_path, capsys):
    rc = rules.main(["rules.py", gds(tmp_path, [(GATPOLY, 0, 0, 1, 1), (CONT, 0, 0, 0.16, 0.16)]),
                     "TOP"])
    assert rc != 0


def test_metal_only_cell_reads_zero(tmp_path, capsys):
    rc, c = run(gds(tmp_path, [(M3, 0, 0, 5, 5)]), capsys)
    assert rc == 0 and c == {"lub_violations": 0, "wide_space_violations": 0}


def test_unreadable_file_exits(tmp_path, capsys):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    assert rules.main(["rules.py", str(bad), "TOP"]) != 0
    assert rules.main(["rules.py", str(tmp_path / "none.gds"), "TOP"]) != 0


def test_missing_top_cell_exits(tmp_path, capsys):
    assert rules.main(["rules.py", gds(tmp_path, tie(0, 0)), "OTHER"]) != 0


def test_cli_exit_codes(tmp_path):
    ok = subprocess.run([sys.executable, str(RULES), gds(tmp_path, tie(0, 0)), "TOP"],
                        capture_output=True, text=True)
    assert ok.returncode == 0
    assert "lub_violations = 0" in ok.stdout and "wide_space_violations = 0" in ok.stdout
    bad = subprocess.run([sys.executable, str(RULES), str(tmp_path / "none.gds"), "TOP"],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and "lub_violations" not in bad.stdout


# wide-line space

def pair(lp, width, space, run=5.0, other=0.2):
    # a line of width, a narrower neighbour above it at space, run long
    return [(lp, 0, 0, run, width), (lp, 0, width + space, run, width + space + other)]


def wide(path, capsys):
    rc, c = run(path, capsys)
    assert rc == 0
    return c["wide_space_violations"]


@pytest.mark.parametrize("dbu", [0.001, 0.005])
def test_m1_margin(tmp_path, capsys, dbu):
    assert wide(gds(tmp_path, pair(M1, 0.5, 0.23), dbu), capsys) == 0
    assert wide(gds(tmp_path, pair(M1, 0.5, 0.21), dbu), capsys) == 1


def test_m1_narrow_line_passes(tmp_path, capsys):
    assert wide(gds(tmp_path, pair(M1, 0.25, 0.2, other=0.25)), capsys) == 0


def test_m1_width_threshold(tmp_path, capsys):
    # 0.35 um is wide on Metal1, not on Metal2
    assert wide(gds(tmp_path, pair(M1, 0.35, 0.21)), capsys) == 1
    assert wide(gds(tmp_path, pair(M2, 0.35, 0.23)), capsys) == 0


def test_m1_short_run_passes(tmp_path, capsys):
    shapes = [(M1, 0, 0, 5, 0.5), (M1, 2, 0.7, 2.9, 0.9)]      # 0.9 um beside
    assert wide(gds(tmp_path, shapes), capsys) == 0
    shapes = [(M1, 0, 0, 5, 0.5), (M1, 2, 0.7, 3.1, 0.9)]      # 1.1 um beside
    assert wide(gds(tmp_path, shapes), capsys) == 1


def test_two_wide_lines_count_once(tmp_path, capsys):
    assert wide(gds(tmp_path, pair(M1, 0.5, 0.21, other=0.5)), capsys) == 1


@pytest.mark.parametrize("dbu", [0.001, 0.005])
def test_m2_margin(tmp_path, capsys, dbu):
    assert wide(gds(tmp_path, pair(M2, 0.5, 0.25), dbu), capsys) == 0
    assert wide(gds(tmp_path, pair(M2, 0.5, 0.23), dbu), capsys) == 1


def test_wide_and_long_needs_0u6(tmp_path, capsys):
    assert wide(gds(tmp_path, pair(M3, 12, 0.62, run=12)), capsys) == 0
    assert wide(gds(tmp_path, pair(M3, 12, 0.58, run=12)), capsys) == 1
    # run under 10 um: 0.24 is enough
    assert wide(gds(tmp_path, pair(M3, 12, 0.58, run=9.5)), capsys) == 0
    # 9.5 um wide: 0.24 is enough
    assert wide(gds(tmp_path, pair(M3, 9.5, 0.58, run=12)), capsys) == 0


def test_m1_wide_and_long(tmp_path, capsys):
    assert wide(gds(tmp_path, pair(M1, 12, 0.58, run=12)), capsys) == 1


def test_topmetal2(tmp_path, capsys):
    assert wide(gds(tmp_path, pair(TM2, 6, 5.2, run=60, other=2)), capsys) == 0
    assert wide(gds(tmp_path, pair(TM2, 6, 4.8, run=60, other=2)), capsys) == 1
    # run 45 um, or a 4.5 um line: 2 um is enough
    assert wide(gds(tmp_path, pair(TM2, 6, 4.8, run=45, other=2)), capsys) == 0
    assert wide(gds(tmp_path, pair(TM2, 4.5, 4.8, run=60, other=2)), capsys) == 0


def test_narrow_tail_of_wide_pad(tmp_path, capsys):
    # a 2 um pad with a 0.2 um tail; a line 0.2 beside the tail only
    shapes = [(M1, 0, 0, 2, 2), (M1, 2, 0.9, 6, 1.1), (M1, 2.2, 1.3, 6, 1.5)]
    assert wide(gds(tmp_path, shapes), capsys) == 0


def test_run_counts_only_the_wide_part(tmp_path, capsys):
    # one bottom edge 5 um long, wide only where the 0.5 um pad is
    def shapes(pad):
        return [(M1, 0, 0, pad, 0.5), (M1, pad, 0, 5, 0.2), (M1, 0, -0.41, 5, -0.21)]
    assert wide(gds(tmp_path, shapes(0.9)), capsys) == 0
    assert wide(gds(tmp_path, shapes(1.1)), capsys) == 1


def ring_tie(half):
    # 1 um ptap ring around the origin, inner half-size half, one contact
    o, i, po, pi = half + 1, half, half + 1.1, half - 0.1
    act = [(ACTIV, -o, -o, o, -i), (ACTIV, -o, i, o, o), (ACTIV, -o, -i, -i, i),
           (ACTIV, i, -i, o, i)]
    psd = [(PSD, -po, -po, po, -pi), (PSD, -po, pi, po, po), (PSD, -po, -pi, -pi, pi),
           (PSD, pi, -pi, po, pi)]
    return act + psd + [(CONT, -o + 0.42, -o + 0.42, -o + 0.58, -o + 0.58)]


def test_lub_ring_tie(tmp_path, capsys):
    # N+ at the ring's centre, 19.5 um or 24.5 um from each inner side
    nmos = nplus(-0.5, -0.5, 0.5, 0.5)
    rc, c = run(gds(tmp_path, ring_tie(19.5) + nmos), capsys)
    assert c["lub_violations"] == 0
    rc, c = run(gds(tmp_path, ring_tie(24.5) + nmos), capsys)
    assert c["lub_violations"] == 1


def labelled(tmp_path, names):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    for k, n in enumerate(names):
        top.shapes(ly.layer(*M3)).insert(db.DBox(2 * k, 0, 2 * k + 1, 1))
        top.shapes(ly.layer(*M3)).insert(db.DText(n, db.DTrans(db.DVector(2 * k + 0.5, 0.5))))
    path = tmp_path / "l.gds"
    ly.write(str(path))
    return str(path)


def test_netlist_ports_all_labelled(tmp_path, capsys):
    net = tmp_path / "n.spice"
    net.write_text("* x\n.subckt TOP A B\n+ C\nR1 A B 1k\n.ends\n")
    rc = rules.main(["rules.py", labelled(tmp_path, ["A", "B", "C"]), "TOP",
                     "--netlist", str(net)])
    assert rc == 0


def test_netlist_port_not_labelled_exits(tmp_path, capsys):
    net = tmp_path / "n.spice"
    net.write_text(".subckt TOP A B\n+ C D\n.ends\n")
    rc = rules.main(["rules.py", labelled(tmp_path, ["A", "B", "C"]), "TOP",
                     "--netlist", str(net)])
    assert rc != 0
    assert "D" in capsys.readouterr().err


def test_netlist_without_the_cell_or_missing_exits(tmp_path, capsys):
    net = tmp_path / "n.spice"
    net.write_text(".subckt OTHER A\n.ends\n")
    gdsfile = labelled(tmp_path, ["A"])
    assert rules.main(["rules.py", gdsfile, "TOP", "--netlist", str(net)]) != 0
    assert rules.main(["rules.py", gdsfile, "TOP", "--netlist", str(tmp_path / "no")]) != 0
