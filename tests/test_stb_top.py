"""Tests of opening the bias loop in the extracted top cell."""
from __future__ import annotations

import pytest

from intratherm.analysis.stb_top import NetlistError, main, open_loop

TOP = """* extracted
.subckt frontend VDD VSS EA EB D0 D1 D2 D3 D4 D5 H1 H2
X1 pg xamp_go VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X2 VSS xamp_go pg VSS sky130_fd_pr__nfet_01v8 w=2 l=8
X3 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
X4 xamp_go xamp_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
Cw1 VDD pg 1.4e-14
.ends
"""


def test_both_fingers_move_and_nothing_else():
    opened = open_loop(TOP).splitlines()
    print("\n".join(opened))
    assert opened[1] == ".subckt frontend_opened VDD VSS EA EB D0 D1 D2 D3 D4 D5 H1 H2 pg pg_amp"
    assert opened[2] == "X1 pg_amp xamp_go VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8"
    assert opened[3] == "X2 VSS xamp_go pg_amp VSS sky130_fd_pr__nfet_01v8 w=2 l=8"
    assert opened[4:] == TOP.splitlines()[4:]


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace("xamp_go VSS VSS", "xamp_n1 VSS VSS", 1)
     .replace("VSS xamp_go pg", "VSS xamp_n1 pg"), "no sky130_fd_pr__nfet_01v8"),
    (lambda text: text.replace("X2 VSS xamp_go pg", "X2 VDD xamp_go pg"), "not to VSS"),
    (lambda text: text.replace(".ends\n", ""), "no .ends"),
    (lambda text: text + text, "2 subcircuits"),
    (lambda text: text.replace("frontend", "bias_amp"), "0 subcircuits"),
    (lambda text: ".subckt frontend VDD VSS\nXAMP VDD VSS pg bias_amp\n.ends\n", "flat extracted"),
])
def test_a_netlist_it_cannot_open_is_refused(change, problem):
    with pytest.raises(NetlistError, match=problem):
        open_loop(change(TOP))


def test_command_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert "is not set" in capsys.readouterr().err


def test_command_fails_on_a_schematic_netlist(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt frontend VDD VSS\nXAMP VDD VSS pg bias_amp\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert main([]) == 1
    assert "flat extracted top cell only" in capsys.readouterr().err
