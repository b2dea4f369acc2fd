import subprocess
import sys

import pytest

from whipcord import cpu, cputable

CONFIG = """include = "signoff/x.limits.toml"
[[bench]]
name = "lane"
command = "python3 benches/lane.py"
[[bench]]
name = "rl"
deck = "benches/rl.sp"
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def project(tmp_path):
    config = tmp_path / "whipcord.toml"
    config.write_text(CONFIG)
    out = tmp_path / "out"
    write(out / "spec/lane/tt/command.log", "eye_height_mv = 40.0\ncpu_s = 1.0\ncpu_s = 612.5\n")
    write(out / "spec/lane/ss/command.log", "cpu_s = 700.25\n")
    write(out / "spec/rl/tt/run.log", "Total analysis time (seconds) = 3.5\nrl_db = -20\nTotal analysis time (seconds) = 7.25\n")
    write(out / "faults/thdac_half_load/run/spec/lane/ff/command.log", "cpu_s = 30\n")
    return config, out


def test_known_answer_sums_every_run(project):
    config, out = project
    entries = cputable.rows(config, out)
    seconds = {(fault, bench, point): value for _, fault, bench, point, value, problem in entries}
    # the last cpu_s of a log counts, the deck's last (cumulative) analysis time, the fault's run beside
    assert seconds == {("", "lane", "ss"): 700.25, ("", "lane", "tt"): 612.5, ("", "rl", "tt"): 7.25,
                       ("thdac_half_load", "lane", "ff"): 30.0}
    text, bad = cputable.table(entries, wall=1800)
    assert bad == 0
    assert "1350.0 s = 22.5 CPU-minutes over 4 runs" in text and "CI wall time: 1800 s = 30.0 minutes" in text
    assert "whipcord:lane 21.9" in text and "whipcord:lane (faults) 0.5" in text


def test_a_missing_bench_is_listed_not_zeroed(project):
    config, out = project
    (out / "spec/rl/tt/run.log").unlink()
    (out / "spec/rl/tt").rmdir()
    (out / "spec/rl").rmdir()
    entries = cputable.rows(config, out)
    text, bad = cputable.table(entries)
    assert bad == 1 and "missing: no run folder" in text and "rl" in text
    assert "1342.8 s" in text and "3 runs; 1 runs without a time" in text
    assert cputable.main([str(config), str(out)]) == 1


@pytest.mark.parametrize("log, text, problem", [
    ("command.log", "eye_height_mv = 40.0\n", "no cpu_s"),
    ("command.log", "cpu_s = fast\n", "unparsed"),
    ("command.log", "cpu_s = nan\n", "unparsed"),
    ("command.log", "cpu_s = -3\n", "unparsed"),
    ("run.log", "rl_db = -20\n", "no analysis time"),
    ("other.log", "cpu_s = 3\n", "no command.log or run.log")])
def test_a_garbled_time_is_reported(tmp_path, log, text, problem):
    write(tmp_path / "run" / log, text)
    seconds, found = cputable.run_seconds(tmp_path / "run")
    assert seconds is None and problem in found


def test_a_deck_adds_its_post_scripts_time(tmp_path):
    write(tmp_path / "run/run.log", "Total analysis time (seconds) = 2.0\n")
    write(tmp_path / "run/post.log", "cpu_s = 0.5\n")
    assert cputable.run_seconds(tmp_path / "run") == (2.5, None)
    write(tmp_path / "run/post.log", "cpu_s = x\n")
    assert cputable.run_seconds(tmp_path / "run")[0] is None


def test_a_missing_folder_or_config_fails(tmp_path, project):
    config, out = project
    assert cputable.main([str(config), str(tmp_path / "none")]) == 1
    with pytest.raises(SystemExit):
        cputable.main([str(config)])
    with pytest.raises(SystemExit):
        cputable.rows(tmp_path / "absent.toml", out)


def test_cpu_counts_a_waited_child():
    before = cpu.seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = cpu.seconds() - before
    assert 0.05 < spent < 20
    assert cpu.line("x").startswith("x = ") and float(cpu.line("x").split(" = ")[1]) >= spent


def test_a_bench_prints_its_cpu_at_exit():
    done = subprocess.run([sys.executable, "-c", "import sys; from whipcord import cpu; cpu.report_at_exit(); "
                           "sum(range(10**6)); sys.exit('stopped')"], capture_output=True, text=True)
    assert done.returncode == 1 and cputable.CPU_LINE.search(done.stdout)
