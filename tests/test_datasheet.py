import json
import shutil

import pytest

from whipcord.datasheet import (corner_cell, generate, load_config, main, read_values, results, rst, source,
                                worst)

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "prbs"
figure = "lane.prbs7_errors"
max = 0
unit = "errors"
about = "PRBS7 bit errors, transistors with the extracted CTLE, codes found by the logic on the model"

[[spec]]
name = "eye"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"
corners = ["ss"]
reason = "slow corner"
about = "smallest inner eye height, transistors"

[[spec]]
name = "agreement"
figure = "lane.eye_agreement_pct"
max = 20
unit = "%"
about = "model against transistors on the eye height, |model - transistors| / transistors"

[[spec]]
name = "model_eye"
figure = "model.eye_height_mv"
min = 40
unit = "mV"
about = "smallest inner eye height, model, after the logic's training"

[[spec]]
name = "zero"
figure = "ctlecal.zero_mhz"
min = 264
max = 336
unit = "MHz"
at = {temp = [-40, 125]}
about = "CTLE zero after calibration, transistors"

[[spec]]
name = "threshold_error"
figure = "slicer.threshold_error_mv"
max = 12
unit = "mV"
samples = 3
about = "threshold error after the search, transistors with mismatch"

[[spec]]
name = "offset"
figure = "slicer.raw_offset_mv"
stretch = true
unit = "mV"
samples = 3
about = "raw slicer offset, transistors with mismatch"

[[spec]]
name = "drift"
figure = "drift.prbs31_errors"
max = 0
unit = "errors"
about = "PRBS31 bit errors over the ramp, model"

[[spec]]
name = "failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
reason = "RTL"
about = "failed cases of the logic's bench, loops closed around the model"

[[spec]]
name = "energy_lane"
figure = "lane.energy_pj_per_bit"
max = 10
unit = "pJ"
stretch = true
about = "energy per bit of the analog lane, transistors"

[[spec]]
name = "energy_logic"
figure = "flow.energy_pj_per_bit"
max = 10
unit = "pJ"
stretch = true
corners = ["tt"]
reason = "one typical figure"
about = "energy per bit of the logic, routed logic"
"""

CONFIG = """
include = "signoff/demo.limits.toml"

[library]
cells = ["term", "ctle", "slicer", "thdac", "bias"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "ctle"
layout = "build/layout/ctle.gds"
parasitics = "c"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"
cell = ["term", "ctle", "slicer", "thdac", "bias"]

[[bench]]
name = "model"
command = "python3 benches/lane.py --model-only"
cell = ["term", "ctle", "slicer", "thdac", "bias"]

[[bench]]
name = "ctlecal"
command = "python3 benches/ctlecal.py"
cell = ["term", "ctle"]

[[bench]]
name = "slicer"
command = "python3 benches/slicer.py"
cell = ["slicer", "thdac"]

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[bench]]
name = "logic"
command = "python3 tb/run.py logic"
no_corners = "RTL"

[[bench]]
name = "flow"
command = "bash flow/run.sh"
no_corners = "one flow"

[[spec]]
name = "dac_step"
figure = "dac.dac_step_mv"
min = 3.6
max = 4.4
unit = "mV"
about = "DAC step, bias and thdac on transistors"
"""

DECK = """* DAC step
xbias pd ok ib0 ib1 vdd 0 bias
xl ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
xlo 0 0 0 0 0 0 0 lop lon ib0 vdd 0
+ thdac
"""

VALUES = """row,where,value,unit,netlist
prbs,tt,0.0,errors,schematic
prbs,ss,0.0,errors,schematic
prbs,ff,2.0,errors,schematic
eye,ss,124.92,mV,schematic
agreement,tt,5.03,%,schematic
agreement,ss,0.51,%,schematic
agreement,ff,4.66,%,schematic
model_eye,tt,105.42,mV,schematic
model_eye,ss,124.28,mV,schematic
model_eye,ff,83.94,mV,schematic
zero,tt temp=-40,299.49,MHz,schematic
zero,tt temp=125,291.07,MHz,schematic
zero,ss temp=-40,303.48,MHz,schematic
zero,ss temp=125,302.83,MHz,schematic
zero,ff temp=-40,296.38,MHz,schematic
zero,ff temp=125,290.58,MHz,schematic
threshold_error,tt sample 1,2.67,mV,schematic
threshold_error,tt sample 2,4.75,mV,schematic
threshold_error,tt sample 3,3.1,mV,schematic
offset,tt sample 1,0.51,mV,schematic
offset,tt sample 2,17.31,mV,schematic
offset,tt sample 3,6.61,mV,schematic
failures,tt,0.0,cases,configured
energy_lane,tt,3.578,pJ,schematic
energy_lane,ss,3.115,pJ,schematic
energy_lane,ff,4.123,pJ,schematic
energy_logic,tt,1.25,pJ,configured
dac_step,tt,3.9736,mV,schematic
dac_step,ss,3.96731,mV,schematic
dac_step,ff,3.97664,mV,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors, transistors with the extracted CTLE, codes found by the logic on the model | at most 0 | 2 | errors | ff | 0 | 2 | missed on the schematic |
| smallest inner eye height, transistors | at least 40 | 124.92 | mV | ss | 124.92 | 124.92 | met on the schematic |
| model against transistors on the eye height, \\|model - transistors\\| / transistors | at most 20 | 5.03 | % | tt | 0.51 | 5.03 | met on the schematic |
| smallest inner eye height, model, after the logic's training | at least 40 | 83.94 | mV | ff | 83.94 | 124.28 | met on the schematic |
| CTLE zero after calibration, transistors | at least 264, at most 336 | 290.58 | MHz | ff temp=125 | 290.58 | 303.48 | met on the schematic |
| threshold error after the search, transistors with mismatch | at most 12 | 4.75 | mV | tt sample 2 | 2.67 | 4.75 | met on the schematic |
| raw slicer offset, transistors with mismatch | no limit | 0.51 | mV | tt sample 1 | 0.51 | 17.31 | measured on the schematic (stretch) |
| PRBS31 bit errors over the ramp, model | at most 0 |  | errors |  |  |  | not measured |
| failed cases of the logic's bench, loops closed around the model | at most 0 | 0 | cases | tt | 0 | 0 | met |
| energy per bit of the analog lane, transistors | at most 10 | 4.123 | pJ | ff | 3.115 | 4.123 | met on the schematic (stretch) |
| energy per bit of the logic, routed logic | at most 10 | 1.25 | pJ | tt | 1.25 | 1.25 | met (stretch) |
| DAC step, bias and thdac on transistors | at least 3.6, at most 4.4 | 3.9673 | mV | ss | 3.9673 | 3.9766 | met on the schematic |
"""

REPORT = {
    "version": "1.6c", "name": "demo", "verdict": "OPEN", "release": False, "figures": {},
    "checks": {
        "lock": {"status": "pass", "items": [{"name": "files", "status": "pass", "text": "0 missing"}]},
        "logic": {"status": "n/a", "items": []},
        "spec": {"status": "open", "items": [
            {"name": "prbs", "status": "fail", "text": "2 errors (at most 0) at ff"},
            {"name": "drift", "status": "fail", "text": "there is no [[bench]] named drift yet",
             "pending": "the drift run is not built yet"},
            {"name": "eye", "status": "pass", "text": "124.92 mV (at least 40) at ss"}]},
        "faults": {"status": "pass", "items": [{"name": "planted", "status": "pass", "text": "caught"}]},
    },
}

LANE_LOG = "lane bench\neye_height_mv = 111.01\neye_width_ps = 399.0\nlane_power_mw = 14.31\n"


def project(tmp_path, values=VALUES, table=TABLE, report=None):
    """A project root with one configuration and a run folder for it; returns (root, run)."""
    root, run = tmp_path / "project", tmp_path / "run"
    (root / "signoff").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "signoff/demo.limits.toml").write_text(LIMITS)
    (root / "signoff/demo.toml").write_text(CONFIG)
    (root / "benches/dac.sp").write_text(DECK)
    spec = run / "demo" / "spec"
    (spec / "lane" / "tt").mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (spec / "table.md").write_text(table)
    (spec / "lane" / "tt" / "command.log").write_text(LANE_LOG)
    (run / "demo" / "report.json").write_text(json.dumps(REPORT if report is None else report))
    return root, run


def found(tmp_path, **files):
    root, run = project(tmp_path, **files)
    config = load_config(root / "signoff/demo.toml", root)
    return config, {result.row.name: result for result in results(config, run / "demo")}


def cells(config, result):
    return [corner_cell(config, result, corner) for corner in config.corners]


# A KNOWN RUN

def test_known_run_gives_the_known_rows(tmp_path):
    config, rows = found(tmp_path)
    assert config.corners == ["tt", "ss", "ff"] and config.drawn == {"ctle"}
    assert list(rows) == ["prbs", "eye", "agreement", "model_eye", "zero", "threshold_error", "offset", "drift",
                          "failures", "energy_lane", "energy_logic", "dac_step"]
    assert cells(config, rows["prbs"]) == ["0", "0", "2"] and rows["prbs"].status == "unmet"
    assert cells(config, rows["eye"]) == ["n/a", "124.9", "n/a"] and rows["eye"].status == "met"
    assert cells(config, rows["model_eye"]) == ["105.4", "124.3", "83.94"]
    assert cells(config, rows["zero"]) == ["299.5 (-40 C), 291.1 (125 C)", "303.5 (-40 C), 302.8 (125 C)",
                                           "296.4 (-40 C), 290.6 (125 C)"]
    assert cells(config, rows["threshold_error"]) == ["4.75 worst of 3 samples (2.67 to 4.75)", "n/a", "n/a"]
    assert cells(config, rows["offset"]) == ["0.51 to 17.31 over 3 samples", "n/a", "n/a"]
    assert rows["offset"].status == "measured"
    assert cells(config, rows["failures"]) == ["0", "n/a", "n/a"]
    assert cells(config, rows["dac_step"]) == ["3.974", "3.967", "3.977"]


def test_sources_follow_the_benches_and_the_about(tmp_path):
    config, rows = found(tmp_path)
    extracted = "transistors, extracted CTLE, other blocks schematic"
    assert rows["prbs"].source == extracted
    assert rows["eye"].source == extracted
    assert rows["agreement"].source == "model and " + extracted
    assert rows["model_eye"].source == "model"
    assert rows["drift"].source == "model"
    assert rows["zero"].source == extracted
    assert rows["threshold_error"].source == "transistors, schematic"  # slicer and thdac only
    assert rows["failures"].source == "logic" and rows["energy_logic"].source == "logic"
    assert rows["dac_step"].source == "transistors, schematic"  # the deck's bias and thdac


def test_drawn_cell_alone_needs_no_other_blocks(tmp_path):
    config, rows = found(tmp_path)
    config.benches["ctlecal"]["cell"] = ["ctle"]
    assert source(config, rows["zero"].row) == "transistors, extracted CTLE"


def test_file_says_what_made_it(tmp_path):
    root, run = project(tmp_path)
    text = generate(run, "52c689c", root, shown_run="build/signoff")
    first = text.splitlines()[:2]
    assert first[0] == ".. Generated by python3 -m whipcord.datasheet --run build/signoff --commit 52c689c"
    assert "commit 52c689c" in first[1] and "Do not edit by hand" in first[1]
    assert "Rows of configuration demo" in text
    # the about's bars are taken literally, not as substitutions
    assert r"\|model - transistors\| / transistors" in text
    # the sign-off section: failures with their open reasons, and the stretch rows that are not met
    assert "``spec: prbs``: 2 errors (at most 0) at ff" in text
    assert "(open: the drift run is not built yet)" in text
    assert "not a release run" in text
    # the lane's printed figures beside the rows, and a corner whose log is missing
    assert "     - 111.01\n" not in text and "     - 111\n     - not measured\n     - not measured\n" in text


def test_energy_adds_the_lane_and_the_logic_at_the_logics_corner(tmp_path):
    root, run = project(tmp_path)
    text = generate(run, "52c689c", root)
    both = text[text.index("   * - both"):].splitlines()
    assert both[1:4] == ["     - 4.828", "     - n/a", "     - n/a"]


# WHAT IS MISSING IS NEVER A PASS

def test_a_row_missing_from_values_is_not_measured(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("eye,")) + "\n"
    config, rows = found(tmp_path, values=values)
    assert cells(config, rows["eye"]) == ["n/a", "not measured", "n/a"]
    assert rows["eye"].status == "not measured"
    assert rows["drift"].status == "not measured" and cells(config, rows["drift"]) == ["not measured"] * 3


def test_a_row_missing_from_the_run_is_not_measured(tmp_path):
    table = "\n".join(line for line in TABLE.splitlines() if "DAC step" not in line) + "\n"
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("dac_step")) + "\n"
    config, rows = found(tmp_path, table=table, values=values)
    assert rows["dac_step"].status == "not measured (not in this run)"
    root, run = project(tmp_path / "again", table=table, values=values)
    assert "- row ``dac_step``: not measured (not in this run)" in generate(run, "52c689c", root)


def test_worst_is_picked_in_either_order():
    config_row = type("R", (), {"min": None, "max": 12})
    assert worst(config_row, [2.67, 4.75, 3.1]) == 4.75 and worst(config_row, [4.75, 3.1, 2.67]) == 4.75
    floor_row = type("R", (), {"min": 40, "max": None})
    assert worst(floor_row, [124.0, 83.9]) == 83.9 and worst(floor_row, [83.9, 124.0]) == 83.9
    window = type("R", (), {"min": 264, "max": 336})
    assert worst(window, [270.0, 333.0]) == 333.0 and worst(window, [333.0, 270.0]) == 333.0
    assert worst(window, [266.0, 333.0]) == 266.0 and worst(window, [333.0, 266.0]) == 266.0


def test_samples_in_either_order(tmp_path):
    values = VALUES.replace("threshold_error,tt sample 2,4.75", "threshold_error,tt sample 2,2.5")
    values = values.replace("threshold_error,tt sample 1,2.67", "threshold_error,tt sample 1,4.75")
    config, rows = found(tmp_path, values=values)
    assert cells(config, rows["threshold_error"])[0] == "4.75 worst of 3 samples (2.5 to 4.75)"


# GARBLED INPUTS FAIL

@pytest.mark.parametrize("change", [
    lambda v, t: (v.replace("row,where,value,unit,netlist", "row,where,value"), t),
    lambda v, t: (v.replace("prbs,ss,0.0", "prbs,ss,zero"), t),
    lambda v, t: (v.replace("prbs,ss,0.0", "prbs,ss,nan"), t),
    lambda v, t: (v + "stranger,tt,1.0,mV,schematic\n", t),
    lambda v, t: (v.replace("prbs,ss,", "prbs,hot,"), t),
    lambda v, t: (v.replace("eye,ss,124.92,mV", "eye,ss,124.92,V"), t),
    lambda v, t: (v + "prbs,tt,1.0\n", t),
    lambda v, t: (v, t.replace("met on the schematic |\n", "fine |\n", 1)),
    lambda v, t: (v, t.replace("| Row | Limit |", "| Name | Limit |")),
    lambda v, t: (v, t + "| a row of another configuration | at most 1 | 0 | x | tt | 0 | 0 | met |\n"),
    lambda v, t: (v + "drift,tt,0.0,errors,schematic\n", t),  # values that table.md says were not measured
    lambda v, t: (v, t.replace(" (stretch) |\n", " |\n", 1)),  # a stretch row that the run did not see as one
])
def test_garbled_run_fails(tmp_path, capsys, change):
    values, table = change(VALUES, TABLE)
    root, run = project(tmp_path, values=values, table=table)
    with pytest.raises(ValueError):
        generate(run, "52c689c", root)


@pytest.mark.parametrize("report", ["{ not json", json.dumps({"verdict": "OPEN"}), json.dumps([1, 2]),
                                    json.dumps({"verdict": "OPEN", "checks": {"spec": {"status": "open"}}})])
def test_garbled_report_fails(tmp_path, report):
    root, run = project(tmp_path)
    (run / "demo" / "report.json").write_text(report)
    with pytest.raises(ValueError):
        generate(run, "52c689c", root)


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv", "spec/table.md"])
def test_missing_file_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, missing):
    root, run = project(tmp_path)
    (run / "demo" / missing).unlink()
    monkeypatch.chdir(root)
    assert main(["--run", str(run), "--commit", "52c689c", "--out", str(tmp_path / "results.rst")]) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert not (tmp_path / "results.rst").exists()


def test_a_configuration_without_its_run_fails(tmp_path):
    root, run = project(tmp_path)
    shutil.rmtree(run / "demo")
    with pytest.raises(ValueError):
        generate(run, "52c689c", root)


def test_commit_must_be_a_commit(tmp_path):
    root, run = project(tmp_path)
    with pytest.raises(ValueError):
        generate(run, "HEAD", root)


def test_cli_writes_the_file(tmp_path, monkeypatch, capsys):
    root, run = project(tmp_path)
    monkeypatch.chdir(root)
    assert main(["--run", str(run), "--commit", "52c689c", "--out", "results.rst"]) == 0
    text = (root / "results.rst").read_text()
    # a run folder outside the project is named, not its path
    assert text.startswith(".. Generated by python3 -m whipcord.datasheet --run run --commit 52c689c")


def test_values_read_directly(tmp_path):
    root, run = project(tmp_path)
    config = load_config(root / "signoff/demo.toml", root)
    values = read_values(run / "demo/spec/values.csv", config)
    assert values["zero"][0] == ("tt temp=-40", 299.49) and len(values["threshold_error"]) == 3


def test_markup_is_taken_literally():
    assert rst("|a - b| / b") == r"\|a - b\| / b"
    assert rst("2*x and `y` and name_") == r"2\*x and \`y\` and name\_"
    assert rst("prbs7_tt") == "prbs7_tt"
    assert rst("%") == r"\%" and rst("-") == r"\-" and rst("-2.24") == "-2.24"
