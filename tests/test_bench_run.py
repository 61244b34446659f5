# Tests of the command benches' ngspice runs

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_run  # noqa: E402
from bench_run import BenchError  # noqa: E402

HEADER = "/runs/header.spice"
NETLIST = "/runs/netlist.spice"


@pytest.fixture
def signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project tree in tmp_path, which $ROOT stands for."""
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    monkeypatch.setattr(bench_run, "ROOT", root)
    return root


def deck_lines(folder, name):
    return (folder / f"{name}.sp").read_text().splitlines()


# Header and parameters

def test_header_and_netlist_follow_the_title(tmp_path, signoff):
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.param a=1\nr1 a 0 1k\n.end\n")
    deck = bench_run.write_deck(source, tmp_path, "run")
    assert deck == tmp_path / "run.sp"
    assert deck_lines(tmp_path, "run") == ["Bench title", f".include {HEADER}", f".include {NETLIST}",
                                           ".param a=1", "r1 a 0 1k", ".end"]


def test_kit_cells_come_after_the_netlist(tmp_path, signoff, monkeypatch):
    kit = tmp_path / "pdk" / bench_run.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.end\n")
    bench_run.write_deck(source, tmp_path, "run", kit_cells=True)
    assert deck_lines(tmp_path, "run")[1:4] == [f".include {HEADER}", f".include {NETLIST}", f".include {kit}"]


def test_missing_kit_cells_fail(tmp_path, signoff, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.end\n")
    with pytest.raises(BenchError, match="kit cells"):
        bench_run.write_deck(source, tmp_path, "run", kit_cells=True)


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_deck_without_the_signoff_environment_fails(tmp_path, signoff, monkeypatch, name):
    monkeypatch.delenv(name)
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.end\n")
    with pytest.raises(BenchError, match=name):
        bench_run.write_deck(source, tmp_path, "run")


def test_named_parameter_is_replaced_on_a_shared_line(tmp_path, signoff):
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.param trip_centre=0 trip_range=0.08 trials=14\n"
                      ".param range=5 trip_range_low=1\n.csparam trip_range={trip_range}\n.end\n")
    bench_run.write_deck(source, tmp_path, "run", parameters={"trip_range": 0.004, "trials": 10})
    lines = deck_lines(tmp_path, "run")
    assert lines[3] == ".param trip_centre=0 trip_range=0.004 trials=10"
    assert lines[4:] == [".param range=5 trip_range_low=1", ".csparam trip_range={trip_range}", ".end"]


def test_parameter_before_an_expression_keeps_the_expression(tmp_path, signoff):
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.param droop_hold=1100e-9\n"
                      ".param step1=400e-9 step2={step1+droop_hold}\n.end\n")
    bench_run.write_deck(source, tmp_path, "run", parameters={"step1": "200e-9"})
    lines = deck_lines(tmp_path, "run")
    assert lines[3:5] == [".param droop_hold=1100e-9", ".param step1=200e-9 step2={step1+droop_hold}"]


@pytest.mark.parametrize("text, count", [("Bench title\n.param other=1\n.end\n", 0),
                                         ("Bench title\n.param trials=14\n.param trials=12\n.end\n", 2)])
def test_parameter_defined_other_than_once_fails(tmp_path, signoff, text, count):
    source = tmp_path / "bench.sp"
    source.write_text(text)
    with pytest.raises(BenchError, match=f"trials {count} times"):
        bench_run.write_deck(source, tmp_path, "run", parameters={"trials": 10})


# Header without mismatch

SAMPLE_HEADER = Path(__file__).resolve().parent / "cases" / "signoff_header_sample.spice"


def header(tmp_path, monkeypatch, text=None):
    """The sign-off header of a sample run, or another text, as $SIGNOFF_HEADER."""
    path = tmp_path / "header.spice"
    path.write_text(SAMPLE_HEADER.read_text() if text is None else text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    return path


def test_nominal_header_is_the_header_with_mismatch_off(tmp_path, monkeypatch):
    source = header(tmp_path, monkeypatch)
    folder = tmp_path / "run"
    folder.mkdir()
    path = bench_run.nominal_header(folder)
    assert path == folder / "header_nominal.spice"
    expected = source.read_text().splitlines()
    expected[1] = ".param MC_MM_SWITCH=0"
    assert path.read_text().splitlines() == expected
    assert source.read_text() == SAMPLE_HEADER.read_text()


def test_nominal_header_of_a_nominal_header_is_its_copy(tmp_path, monkeypatch):
    text = SAMPLE_HEADER.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    header(tmp_path, monkeypatch, text)
    assert bench_run.nominal_header(tmp_path).read_text() == text


@pytest.mark.parametrize("switch, drawn", [("1", True), ("0", False), ("1.0", True), (" 0 ", False)])
def test_mismatch_follows_the_switch(tmp_path, monkeypatch, switch, drawn):
    header(tmp_path, monkeypatch, SAMPLE_HEADER.read_text().replace("MC_MM_SWITCH=1", f"MC_MM_SWITCH={switch}"))
    assert bench_run.has_mismatch() is drawn


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".param MC_MM_SWITCH=1\n", ""),
    lambda text: text.replace(".param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n"),
    lambda text: text.replace(".param MC_MM_SWITCH=1\n", ".param MC_MM_SWITCH=1 MC_PR_SWITCH=0\n"),
    lambda text: text + ".param mismatch_factor={MC_MM_SWITCH*2}\n",
])
def test_header_without_one_mismatch_line_fails(tmp_path, monkeypatch, change):
    header(tmp_path, monkeypatch, change(SAMPLE_HEADER.read_text()))
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        bench_run.nominal_header(tmp_path)
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        bench_run.has_mismatch()


def test_garbled_mismatch_switch_fails(tmp_path, monkeypatch):
    header(tmp_path, monkeypatch, SAMPLE_HEADER.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=on"))
    with pytest.raises(BenchError, match="not a number"):
        bench_run.has_mismatch()


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(BenchError, match="none.spice"):
        bench_run.has_mismatch()


def test_nominal_deck_includes_the_copy(tmp_path, monkeypatch):
    source_header = header(tmp_path, monkeypatch)
    source = tmp_path / "bench.sp"
    source.write_text("Bench title\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    bench_run.write_deck(source, folder, "sample")
    bench_run.write_deck(source, folder, "nominal", nominal=True)
    assert deck_lines(folder, "sample")[1] == f".include {source_header}"
    assert deck_lines(folder, "nominal")[1:3] == [f".include {folder / 'header_nominal.spice'}",
                                                  f".include {NETLIST}"]
    assert ".param MC_MM_SWITCH=0" in (folder / "header_nominal.spice").read_text().splitlines()


# Included files

def test_nested_include_is_inlined_with_root_filled_in(project, signoff, tmp_path):
    (project / "models").mkdir()
    (project / "models" / "inner.spice").write_text("* inner\n.model dut_lib '$ROOT/build/dut.so'\n")
    (project / "benches" / "middle.spice").write_text("* middle\n.include $ROOT/models/inner.spice\nr2 b 0 2k\n")
    source = project / "benches" / "bench.sp"
    source.write_text("Bench title\n.include middle.spice\n.end\n")
    bench_run.write_deck(source, tmp_path, "run")
    assert deck_lines(tmp_path, "run")[3:] == [
        "* from benches/middle.spice", "* middle",
        "* from models/inner.spice", "* inner", f".model dut_lib '{project}/build/dut.so'",
        "r2 b 0 2k", ".end"]


def test_include_outside_the_project_is_inlined(project, signoff, tmp_path):
    outside = tmp_path / "kit" / "cells.spice"
    outside.parent.mkdir()
    outside.write_text("* kit cells\n")
    source = project / "benches" / "bench.sp"
    source.write_text(f"Bench title\n.include {outside}\n.end\n")
    bench_run.write_deck(source, tmp_path, "run")
    assert deck_lines(tmp_path, "run")[3:] == [f"* from {outside}", "* kit cells", ".end"]


def test_included_file_is_swapped_by_name(project, signoff, tmp_path):
    benches = project / "benches"
    (benches / "macro.spice").write_text("* transistors\n")
    (benches / "macro_cosim.spice").write_text("* cosim\n")
    source = benches / "power.sp"
    source.write_text("Power\n.include macro.spice\n.end\n")
    bench_run.write_deck(source, tmp_path, "run", swaps={"macro.spice": "macro_cosim.spice"})
    lines = deck_lines(tmp_path, "run")
    assert "* cosim" in lines
    assert "* transistors" not in lines


@pytest.mark.parametrize("includes", ["", ".include macro.spice\n.include macro.spice\n"])
def test_swap_target_included_other_than_once_fails(project, signoff, tmp_path, includes):
    benches = project / "benches"
    (benches / "macro.spice").write_text("* transistors\n")
    (benches / "macro_cosim.spice").write_text("* cosim\n")
    source = benches / "power.sp"
    source.write_text(f"Power\n{includes}.end\n")
    with pytest.raises(BenchError, match="macro.spice once"):
        bench_run.write_deck(source, tmp_path, "run", swaps={"macro.spice": "macro_cosim.spice"})


def test_missing_include_fails(project, signoff, tmp_path):
    source = project / "benches" / "bench.sp"
    source.write_text("Bench title\n.include none.spice\n.end\n")
    with pytest.raises(BenchError, match="none.spice"):
        bench_run.write_deck(source, tmp_path, "run")


def test_file_that_includes_itself_fails(project, signoff, tmp_path):
    (project / "benches" / "loop.spice").write_text(".include loop.spice\n")
    source = project / "benches" / "bench.sp"
    source.write_text("Bench title\n.include loop.spice\n.end\n")
    with pytest.raises(BenchError, match="includes itself"):
        bench_run.write_deck(source, tmp_path, "run")


# Error lines

@pytest.mark.parametrize("line", ["Error: no such vector held1", "ERROR on line 12 : r1 a", "error: bad node",
                                  "Error on line 3 or its substitute:"])
def test_error_line_is_recognised(line):
    assert bench_run.ERROR_LINE.match(line)


@pytest.mark.parametrize("line", ["error1              =  3.416e-01", "errors = 3", "error = 0.5",
                                  "track_error_lsb = 0.2", "Warning: error in the model card"])
def test_measure_named_error_is_no_error_line(line):
    assert not bench_run.ERROR_LINE.match(line)


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, stdout="", stderr="", code=0):
    """An ngspice on PATH that prints canned output and its arguments, and exits with a given code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "stdout.txt").write_text(stdout)
    (tmp_path / "stderr.txt").write_text(stderr)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho \"arguments = $*\" > '{tmp_path}/called.txt'\n"
                      f"cat '{tmp_path}/stdout.txt'\ncat '{tmp_path}/stderr.txt' >&2\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def run_deck(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    deck = folder / "bench.sp"
    deck.write_text("Bench title\n.end\n")
    return deck


def test_output_of_a_clean_run_is_returned_and_logged(tmp_path, monkeypatch):
    text = "Doing analysis at TEMP = 27.000000\nerror1 = 0.25\nheld1 = 1.2\n"
    fake_ngspice(tmp_path, monkeypatch, stdout=text, stderr="Note: no compatibility mode selected\n")
    deck = run_deck(tmp_path)
    output = bench_run.simulate(deck, "test")
    assert output.startswith(text)
    assert "no compatibility mode" in output
    assert deck.with_suffix(".log").read_text() == output
    assert (tmp_path / "called.txt").read_text().strip() == "arguments = -b bench.sp"


def test_failed_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, stdout="held1 = 1.2\n", code=1)
    deck = run_deck(tmp_path)
    with pytest.raises(BenchError, match="exit 1"):
        bench_run.simulate(deck, "test")
    assert deck.with_suffix(".log").read_text() == "held1 = 1.2\n"


@pytest.mark.parametrize("stdout, stderr", [("held1 = 1.2\nError: no such vector top\n", ""),
                                            ("held1 = 1.2\n", "Error: unknown subckt: sar_cdac\n"),
                                            ("held1 = 1.2", "Error: unknown subckt: sar_cdac\n")])
def test_error_line_fails_a_clean_exit(tmp_path, monkeypatch, stdout, stderr):
    fake_ngspice(tmp_path, monkeypatch, stdout=stdout, stderr=stderr)
    with pytest.raises(BenchError, match="Error: "):
        bench_run.simulate(run_deck(tmp_path), "test")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(BenchError, match="ngspice"):
        bench_run.simulate(run_deck(tmp_path), "test")
