"""Tests of the script that types the synthesised FSM out as a SPICE subcircuit."""
from pathlib import Path

import pytest

import fsm2spice

CASES = Path(__file__).parent / "cases"


def convert(tmp_path, ports, netlist=None):
    out = tmp_path / "out.spice"
    rc = fsm2spice.main([str(netlist or CASES / "fsm_small.v"),
                         str(CASES / "cells_small.spice"), str(out), "--ports", ports])
    return rc, out


def damaged(tmp_path, old, new):
    """A copy of the small netlist case with one piece of text replaced."""
    bad = tmp_path / "bad.v"
    text = (CASES / "fsm_small.v").read_text()
    assert old in text
    bad.write_text(text.replace(old, new))
    return bad


def test_known_netlist(tmp_path):
    rc, out = convert(tmp_path, "VDD VSS CLK D Q")
    assert rc == 0
    lines = [l for l in out.read_text().splitlines() if not l.startswith("*")]
    assert lines[0] == ".subckt tiny VDD VSS CLK D1 D0 Q1 Q0"
    assert lines[1] == "Xu1 n1 D0 VDD VSS sg13g2_inv_1"
    assert lines[2] == "Xu2 Q1 CLK n1 D1 VDD VSS sg13g2_dfrbpq_1"
    assert lines[3] == "Xu3 Q0 VDD VSS sg13g2_tielo"
    assert lines[-1] == ".ends tiny"


def test_port_order_follows_the_option(tmp_path):
    rc, out = convert(tmp_path, "Q D CLK VSS VDD")
    assert rc == 0
    assert ".subckt tiny Q1 Q0 D1 D0 CLK VSS VDD" in out.read_text()


def test_unknown_cell_fails(tmp_path, capsys):
    rc, out = convert(tmp_path, "VDD VSS CLK D Q", damaged(tmp_path, "sg13g2_inv_1", "sg13g2_inv_9"))
    assert rc == 1 and not out.exists()
    assert "sg13g2_inv_9" in capsys.readouterr().err


def test_unknown_pin_fails(tmp_path, capsys):
    rc, _ = convert(tmp_path, "VDD VSS CLK D Q", damaged(tmp_path, ".A(D[0])", ".B(D[0])"))
    assert rc == 1 and "no pin B" in capsys.readouterr().err


def test_missing_port_fails(tmp_path, capsys):
    rc, _ = convert(tmp_path, "VDD VSS CLK D")
    assert rc == 1 and "not in --ports: Q" in capsys.readouterr().err


def test_assign_fails(tmp_path, capsys):
    bad = damaged(tmp_path, "endmodule", "assign Q[0] = D[0];\nendmodule")
    rc, _ = convert(tmp_path, "VDD VSS CLK D Q", bad)
    assert rc == 1 and "assign" in capsys.readouterr().err


def test_constant_on_pin_fails(tmp_path, capsys):
    rc, _ = convert(tmp_path, "VDD VSS CLK D Q", damaged(tmp_path, ".RESET_B(D[1])", ".RESET_B(1'b1)"))
    assert rc == 1 and "constant" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    rc, _ = convert(tmp_path, "VDD VSS CLK D Q", tmp_path / "none.v")
    assert rc == 1 and "fsm2spice" in capsys.readouterr().err
