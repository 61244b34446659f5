# Tests of the build rules

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SWITCH = "build/xschem/sar_switch.spice"
GOOD_NETLIST = ".subckt $name vin top trk vdd vss\n.ends"
MISSING_NETLIST = ".subckt $name vin top trk vdd vss\n*  Mdelayp -  nokit_fet  IS MISSING !!!!\n.ends"


# Tree, kit and tools of a build

@pytest.fixture
def tree(tmp_path):
    """A copy of the build files and schematics, a kit folder of the default variant, and a folder for fake tools."""
    top = tmp_path / "tree"
    top.mkdir()
    for name in ["Makefile", "logic.mk"]:
        shutil.copy(ROOT / name, top / name)
    shutil.copytree(ROOT / "xschem", top / "xschem")
    (tmp_path / "kits" / "sky130A").mkdir(parents=True)
    (tmp_path / "bin").mkdir()
    (tmp_path / "home").mkdir()
    return top


def fake_tool(tree, name, body):
    path = tree.parent / "bin" / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)


def fake_xschem(tree, netlist, status=0):
    """An xschem that notes the kit variant it was given and writes the netlist named by its last argument."""
    fake_tool(tree, "xschem", f"""echo "PDK=$PDK" >> {tree.parent / "xschem.calls"}
for arg; do
    [ "$previous" = -o ] && out=$arg
    previous=$arg
done
name=$(basename "$previous" .sch)
cat > "$out/$name.spice" <<EOF
{netlist}
EOF
exit {status}
""")


def xschem_calls(tree):
    path = tree.parent / "xschem.calls"
    return path.read_text().split() if path.exists() else []


def make(tree, *arguments, pdk="sky130A", kits=None, real_tools=False):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if not real_tools:
        environment["PATH"] = f"{tree.parent / 'bin'}:{environment['PATH']}"
    environment["HOME"] = str(tree.parent / "home")
    environment["PDK_ROOT"] = str(kits or tree.parent / "kits")
    if pdk is not None:
        environment["PDK"] = pdk
    print(f"make {' '.join(arguments)} with PDK={pdk}")
    done = subprocess.run(["make", "--no-print-directory", *arguments], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


# Kit variant

@pytest.mark.parametrize("pdk", [None, ""])
def test_unset_kit_variant_is_the_one_ci_names(tree, pdk):
    fake_xschem(tree, GOOD_NETLIST)
    status, output = make(tree, SWITCH, pdk=pdk)
    assert status == 0, output
    assert xschem_calls(tree) == ["PDK=sky130A"]
    assert (tree / SWITCH).read_text().startswith(".subckt sar_switch ")


def test_kit_variant_from_the_environment_is_passed_on(tree):
    (tree.parent / "kits" / "nokit").mkdir()
    fake_xschem(tree, GOOD_NETLIST)
    status, output = make(tree, SWITCH, pdk="nokit")
    assert status == 0, output
    assert xschem_calls(tree) == ["PDK=nokit"]


def test_missing_kit_folder_stops_and_names_the_variables(tree):
    fake_xschem(tree, GOOD_NETLIST)
    status, output = make(tree, SWITCH, pdk="nokit")
    assert status != 0
    assert f"no kit folder {tree.parent / 'kits' / 'nokit'}" in output
    assert "set PDK_ROOT" in output and "PDK to the kit variant" in output
    assert xschem_calls(tree) == []
    assert not (tree / SWITCH).exists()


def test_missing_kit_root_stops_before_any_tool(tree):
    fake_xschem(tree, GOOD_NETLIST)
    status, output = make(tree, "netlists", kits=tree.parent / "nokit")
    assert status != 0
    assert "nokit/sky130A" in output and "set PDK_ROOT" in output
    assert xschem_calls(tree) == []


# Netlists with missing symbols

def test_netlist_with_a_missing_symbol_fails_and_is_removed(tree):
    # xschem exits 0 when one symbol is missing and the kit was found
    fake_xschem(tree, MISSING_NETLIST)
    status, output = make(tree, SWITCH)
    assert status != 0
    assert "nokit_fet  IS MISSING" in output
    assert "names symbols that xschem could not find" in output
    assert not (tree / SWITCH).exists()


def test_netlist_that_xschem_failed_on_is_removed(tree):
    # Without its kit set-up xschem still writes the netlist, then exits 10
    fake_xschem(tree, MISSING_NETLIST, status=10)
    status, output = make(tree, SWITCH)
    assert status != 0
    assert "xschem exited with status 10 on sar_switch.sch (PDK=sky130A" in output
    assert not (tree / SWITCH).exists()


def test_netlist_without_its_subcircuit_is_removed(tree):
    fake_xschem(tree, "* nothing")
    status, output = make(tree, SWITCH)
    assert status != 0
    assert "no subcircuit sar_switch" in output
    assert not (tree / SWITCH).exists()


def test_broken_netlist_is_not_taken_as_up_to_date(tree):
    fake_xschem(tree, MISSING_NETLIST)
    assert make(tree, SWITCH)[0] != 0
    fake_xschem(tree, GOOD_NETLIST)
    status, output = make(tree, SWITCH)
    assert status == 0, output
    assert len(xschem_calls(tree)) == 2
    assert "IS MISSING" not in (tree / SWITCH).read_text()


def test_xschem_without_the_kit_set_up_leaves_no_netlist(tree):
    (tree.parent / "kits" / "nokit").mkdir()
    status, output = make(tree, SWITCH, pdk="nokit", real_tools=True)
    assert status != 0
    assert "xschem exited with status" in output
    assert not (tree / SWITCH).exists()


def test_xschem_with_a_symbol_not_in_the_kit_leaves_no_netlist(tree):
    schematic = tree / "xschem" / "sar_switch.sch"
    text = schematic.read_text()
    assert "{sky130_fd_pr/pfet_01v8.sym}" in text
    schematic.write_text(text.replace("{sky130_fd_pr/pfet_01v8.sym}", "{sky130_fd_pr/nokit_fet.sym}", 1))
    status, output = make(tree, SWITCH, kits=os.environ["PDK_ROOT"], real_tools=True)
    assert status != 0
    assert "nokit_fet  IS MISSING" in output
    assert not (tree / SWITCH).exists()


# Failed steps

def sources(tree, *names, age=0):
    """Files that a rule needs, all with one time stamp, later ones being newer."""
    for name in names:
        path = tree / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n")
        os.utime(path, (1_000_000 + age, 1_000_000 + age))


def synthesis(tree):
    sources(tree, "rtl/sar_ctrl.sv", "synth/sar_ctrl.tcl")


def layout(tree):
    sources(tree, "layout/sar_comparator.tcl")


def cosim_library(tree):
    sources(tree, "rtl/sar_ctrl.sv", "synth/sar_ctrl.tcl", "synth/sar_ctrl_cosim.tcl", "synth/cosim_flops.v")
    sources(tree, "build/logic/sar_ctrl.v", age=10)
    sources(tree, "build/cosim/sar_ctrl_cosim.v", age=20)


def logic_netlist(tree):
    sources(tree, "rtl/sar_ctrl.sv", "synth/sar_ctrl.tcl", "scripts/logic_spice.py")
    sources(tree, "build/logic/sar_ctrl.v", age=10)


def model(tree):
    sources(tree, "model/sar_adc_model.sv", "model/sar_adc_model_tb.sv", "rtl/sar_ctrl.sv")


# Tool, what it writes from its own folder, the sources, the target, and the failure
STEPS = {
    "yosys": ("yosys", "build/logic/sar_ctrl.v", synthesis, "build/logic/sar_ctrl.v", "exit 1"),
    "magic exits 1": ("magic", "sar_comparator.gds", layout, "build/layout/sar_comparator.gds", "exit 1"),
    "magic Tcl error": ("magic", "sar_comparator.gds", layout, "build/layout/sar_comparator.gds",
                        "echo 'Error parsing \"sar_comparator.tcl\": invalid command name \"nokit\"'"),
    "vlnggen": ("ngspice", "sar_ctrl_cosim.so", cosim_library, "build/cosim/sar_ctrl_cosim.so", "exit 1"),
    "logic_spice": ("python3", "build/logic/sar_ctrl.spice", logic_netlist, "build/logic/sar_ctrl.spice", "exit 1"),
    "verilator": ("verilator", "build/model/obj/sar_adc_model", model, "build/model/sar_adc_model", "exit 1"),
}


def fake_step(tree, name, failure):
    tool, written, prepare, target, fault = STEPS[name]
    prepare(tree)
    ending = fault if failure else "exit 0"
    fake_tool(tree, tool, f"mkdir -p $(dirname {written})\necho partial > {written}\n{ending}\n")
    return target


@pytest.mark.parametrize("name", STEPS)
def test_failed_step_leaves_no_target(tree, name):
    target = fake_step(tree, name, failure=True)
    status, output = make(tree, target)
    assert status != 0, output
    assert not (tree / target).exists(), output


@pytest.mark.parametrize("name", STEPS)
def test_same_step_that_succeeds_keeps_its_target(tree, name):
    target = fake_step(tree, name, failure=False)
    status, output = make(tree, target)
    assert status == 0, output
    assert (tree / target).read_text() == "partial\n"
