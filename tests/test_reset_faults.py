"""The reset test on copies of the logic with one state machine's reset deleted (the planted faults in
tests/faults/): each copy must fail it. The product is never patched."""
import shutil
import subprocess

import pytest

from tb.run import ROOT, reset_figures, reset_test

FAULTS = {
    "logic_cal_state_reset_missing": "cal.state",
    "logic_train_state_reset_missing": "train.state",
    "logic_aligner_state_reset_missing": "align.state",
}


def patched_copy(folder, name):
    """rtl/ and the reset testbench copied into folder with the fault's patch applied; a patch that does not apply
    fails."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    (folder / "tb").mkdir()
    shutil.copy(ROOT / "tb" / "reset_tb.sv", folder / "tb" / "reset_tb.sv")
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    done = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_reset_test_fails_with_a_state_machine_reset_deleted(tmp_path, name):
    copy = patched_copy(tmp_path / "copy", name)
    assert (copy / "rtl").exists() and (ROOT / "rtl").resolve() != (copy / "rtl").resolve()
    figures, states = reset_test(tmp_path / "run", root=copy, details=True)
    assert figures["reset_unknown_bits"] > 0
    # the outputs alone read known: only the probes see the unknown state
    assert figures["reset_unknown_output_bits"] == 0
    assert FAULTS[name] in states


def test_reset_test_passes_on_an_unpatched_copy(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "tb").mkdir()
    shutil.copy(ROOT / "tb" / "reset_tb.sv", tmp_path / "tb" / "reset_tb.sv")
    assert reset_test(tmp_path / "run", root=tmp_path) == 0


GOOD = """reset_checks = 522
reset_probes = 50
reset_unknown_output_bits = 3
reset_unknown_state_bits = 5
reset_unknown_bits = 8
unknown_state cal.state 2
unknown_state train.step 3
"""


def test_reset_figures_read_parts_and_registers():
    figures, states = reset_figures(GOOD)
    assert figures["reset_unknown_bits"] == 8 and figures["reset_unknown_output_bits"] == 3
    assert states == {"cal.state": 2, "train.step": 3}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("reset_unknown_bits = 8\n", ""),                  # missing total
    lambda text: text.replace("reset_unknown_bits = 8", "reset_unknown_bits = 5"),  # total not the sum
    lambda text: text.replace("unknown_state train.step 3\n", ""),              # registers do not add up
    lambda text: text.replace("reset_probes = 50", "reset_probes = 0"),          # no probes
    lambda text: text + "reset_unknown_bits = 8\n",                              # printed twice
    lambda text: "",
])
def test_reset_figures_refuse_garbled_output(garble):
    with pytest.raises(SystemExit):
        reset_figures(garble(GOOD))
