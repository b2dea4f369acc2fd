"""The README's commands and the tests stop on a missing tool or kit, naming it: they never skip. Each case runs
the check in a subprocess whose PATH is one folder of stand-ins for the project's tools, all but those left out,
beside a stand-in kit and flow: the checks look for names and files, and a case's answer does not hang on what
this machine has."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("xschem", "yosys", "iverilog", "vvp", "verilator", "ngspice", "magic", "netgen", "klayout", "openroad",
         "signoff")


def path_without(folder, *left_out):
    """A PATH of one folder holding a stand-in for every tool of the project but those left out."""
    folder.mkdir(parents=True, exist_ok=True)
    for tool in TOOLS:
        if tool not in left_out:
            (folder / tool).write_text("#!/bin/sh\nexit 1\n")
            (folder / tool).chmod(0o755)
    return str(folder)


def stand_in_kit_and_flow(folder):
    """The files the checks look for: the kit's Magic rc file and the flow's Makefile."""
    rc = folder / "pdk/sky130A/libs.tech/magic/sky130A.magicrc"
    rc.parent.mkdir(parents=True, exist_ok=True)
    rc.write_text("")
    (folder / "flow").mkdir(exist_ok=True)
    (folder / "flow/Makefile").write_text("")
    return {"PDK_ROOT": str(folder / "pdk"), "FLOW_HOME": str(folder / "flow")}


def make(target, tmp_path, left_out=(), **variables):
    env = {**os.environ, **stand_in_kit_and_flow(tmp_path), "PATH": path_without(tmp_path / "bin", *left_out)}
    command = [shutil.which("make"), "--no-print-directory", "-C", str(ROOT), target,
               *(f"{name}={value}" for name, value in variables.items())]
    done = subprocess.run(command, capture_output=True, text=True, env=env)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("target", ["tools-test", "tools-lane", "tools-flow", "tools-signoff"])
def test_every_tool_check_passes_with_all_the_tools(target, tmp_path):
    code, out = make(target, tmp_path)
    assert code == 0, out


@pytest.mark.parametrize("target, tool", [("tools-test", "verilator"), ("tools-test", "iverilog"),
                                          ("tools-test", "xschem"), ("tools-lane", "magic"),
                                          ("tools-lane", "signoff"), ("tools-flow", "openroad"),
                                          ("tools-signoff", "netgen")])
def test_a_missing_tool_stops_the_command_with_its_name(target, tool, tmp_path):
    code, out = make(target, tmp_path, left_out=(tool,))
    assert code != 0
    assert f"missing tool: {tool} " in out


def test_make_test_stops_before_pytest_without_verilator(tmp_path):
    code, out = make("test", tmp_path, left_out=("verilator",))
    assert code != 0
    assert "missing tool: verilator (needed by make test)" in out
    assert "pytest" not in out and "passed" not in out


def test_a_missing_kit_or_flow_stops_the_command(tmp_path):
    code, out = make("tools-lane", tmp_path, PDK_ROOT="/nokit")
    assert code != 0 and "missing: the SKY130 kit at $PDK_ROOT (PDK_ROOT='/nokit'" in out
    code, out = make("tools-test", tmp_path / "empty", PDK_ROOT="")
    assert code != 0 and "missing: the SKY130 kit" in out
    code, out = make("tools-flow", tmp_path / "flow", FLOW_HOME=str(tmp_path / "noflow"))
    assert code != 0 and "missing: the stock OpenROAD flow at $FLOW_HOME" in out


def test_a_missing_python_stops_the_install(tmp_path):
    code, out = make("python-packages", tmp_path, PYTHON="nopython3")
    assert code != 0 and "missing tool: nopython3" in out


def run_tests(tmp_path, test, left_out):
    """One test of the project's in pytest, with a PATH that lacks the tools left out."""
    env = {**os.environ, "PATH": path_without(tmp_path / "bin", *left_out)}
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--basetemp={tmp_path / 'run'}", test]
    done = subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def test_the_drift_replay_tests_fail_without_verilator(tmp_path):
    code, out = run_tests(tmp_path, "tests/test_drift.py::test_a_missing_point_file_fails", ("verilator",))
    assert code == 1, out
    assert "missing tool: verilator" in out
    assert re.search(r"\b1 error\b", out) and not re.search(r"\b(passed|skipped)\b", out), out


def test_the_logic_tests_fail_without_icarus(tmp_path):
    code, out = run_tests(tmp_path, "tests/test_logic_rtl.py::test_reset_test_finds_no_unknown_output", ("iverilog",))
    assert code == 1, out
    assert "missing tool: iverilog" in out
    assert not re.search(r"\b(passed|skipped)\b", out), out


SKIPS = re.compile(r"pytest\s*\.\s*(skip|importorskip)\b|mark\s*\.\s*skip(if)?\b")


def test_no_test_skips():
    """A test whose tool or package is missing fails; none is written to skip (this file names the forms only)."""
    files = [path for path in sorted((ROOT / "tests").glob("*.py")) if path.name != Path(__file__).name]
    found = [f"{path.name}:{number}" for path in files
             for number, line in enumerate(path.read_text().splitlines(), 1) if SKIPS.search(line)]
    assert found == []


@pytest.mark.parametrize("line", ["pytestmark = pytest.mark.skipif(True, reason='x')", "@pytest.mark.skip",
                                  "pytest.skip('no tool')", "np = pytest.importorskip('numpy')"])
def test_every_form_of_skip_is_seen(line):
    assert SKIPS.search(line)
