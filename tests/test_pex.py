"""Tests of the extracted netlist's writer"""

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("pex", ROOT / "layout" / "pex.py")
pex = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pex)

LINES = [
    ".subckt core a b vdd",
    "X0 a b vdd vdd sg13_lv_pmos w=1u l=0.13u",
    "C7 vdd a 1.5f",
    "C2 b a 0.25f",
    "R0 a b rppd",
    "C1 a b 0.125f",
    ".ends",
]


def test_capacitances_take_one_order_whatever_order_they_came_in():
    shuffled = LINES[:2] + [LINES[5], LINES[3]] + [LINES[4], LINES[2]] + LINES[6:]
    assert pex.ordered(LINES) == pex.ordered(shuffled)
    assert pex.ordered(LINES) == [
        ".subckt core a b vdd",
        "X0 a b vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "C1 a b 0.125f",
        "C2 a b 0.25f",
        "C3 a vdd 1.5f",
        "R0 a b rppd",
        ".ends",
    ]


def test_a_netlist_without_capacitances_is_left_as_it_is():
    assert pex.ordered([LINES[0], LINES[1], LINES[6]]) == [LINES[0], LINES[1], LINES[6]]


def test_a_capacitance_line_with_more_fields_fails():
    with pytest.raises(SystemExit):
        pex.ordered(LINES + ["C9 a b 1f m=2"])


def test_a_comment_after_a_capacitance_stays_with_it():
    lines = [".subckt core a b", "C5 b a 13.594f $ **FLOATING", "C1 a b 1f", ".ends"]
    assert pex.ordered(lines) == [".subckt core a b", "C1 a b 1f", "C2 a b 13.594f $ **FLOATING", ".ends"]
