# Tests of the logic bench's reader

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench as bench  # noqa: E402

PRINTOUT = (ROOT / "tests" / "cases" / "logic_bench_printout.txt").read_text()


def view_figures(failures, unknown):
    return {"conversions": 175, "wakes": 43, "unknown": unknown, "failures": failures}


# Figures of one view

def test_printout_gives_its_figures():
    figures = bench.parse_summary(PRINTOUT, "rtl")
    assert figures == {"conversions": 2, "wakes": 1, "unknown": 2, "failures": 3}


def test_summary_is_read_only_at_line_start():
    text = PRINTOUT.replace("FAIL at 2400.000 ns", "FAIL at 2400.000 ns: sar_ctrl_tb: failures 9;")
    assert bench.parse_summary(text, "rtl")["failures"] == 3


# Sum over the views

@pytest.mark.parametrize("order", [("rtl", "gate"), ("gate", "rtl")])
def test_views_add_up_in_either_order(order):
    figures = {"rtl": view_figures(3, 0), "gate": view_figures(5, 2)}
    results = {view: figures[view] for view in order}
    assert bench.figure_lines(results) == ["failures = 8", "unknown_outputs = 2"]


def test_clean_views_give_zero():
    results = {"rtl": view_figures(0, 0), "gate": view_figures(0, 0)}
    assert bench.figure_lines(results) == ["failures = 0", "unknown_outputs = 0"]


def test_no_view_fails():
    with pytest.raises(bench.BenchError):
        bench.figure_lines({})


# Broken printouts

@pytest.mark.parametrize("line", ["sar_ctrl_tb: failures 3", "sar_ctrl_tb: unknown output bits after reset 2",
                                  "sar_ctrl_tb: conversions checked 2", "sar_ctrl_tb: done"])
def test_missing_line_fails(line):
    text = PRINTOUT.replace(line + "\n", "")
    with pytest.raises(bench.BenchError):
        bench.parse_summary(text, "rtl")


@pytest.mark.parametrize("garbled", ["sar_ctrl_tb: failures three", "sar_ctrl_tb: failures -3",
                                     "sar_ctrl_tb: failures 3.5", "sar_ctrl_tb: failures "])
def test_garbled_count_fails(garbled):
    text = PRINTOUT.replace("sar_ctrl_tb: failures 3", garbled)
    with pytest.raises(bench.BenchError):
        bench.parse_summary(text, "rtl")


def test_repeated_summary_fails():
    text = PRINTOUT.replace("sar_ctrl_tb: done", "sar_ctrl_tb: failures 0\nsar_ctrl_tb: done")
    with pytest.raises(bench.BenchError):
        bench.parse_summary(text, "rtl")


def test_bench_that_checked_nothing_fails():
    text = PRINTOUT.replace("sar_ctrl_tb: conversions checked 2", "sar_ctrl_tb: conversions checked 0")
    with pytest.raises(bench.BenchError):
        bench.parse_summary(text, "rtl")


def test_empty_printout_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_summary("", "rtl")
