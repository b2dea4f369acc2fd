import argparse
import contextlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.harness import check_output  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
# signoff gives each run a folder of its own
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic"))
TOP = "whipcord_tb"
JOBS = 2  # simulator processes at once


def need_icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"missing tool: {', '.join(missing)}")


def need_tools():
    """Icarus and cocotb, or a clear failure."""
    need_icarus()
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise SystemExit(f"cocotb 2.x is needed: {error}")
    if int(cocotb.__version__.split(".")[0]) < 2:
        raise SystemExit(f"cocotb 2.x is needed, found {cocotb.__version__}")


def build(folder, always=True):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    try:
        # the runner's own messages go to stderr, so that stdout holds the figures alone
        with contextlib.redirect_stdout(sys.stderr):
            runner.build(sources=[*RTL, ROOT / "tb" / "whipcord_tb.sv"], hdl_toplevel=TOP, build_dir=folder,
                         timescale=("1ns", "1ps"), build_args=["-g2012"], always=always,
                         log_file=folder / "build.log")
    except RuntimeError as error:
        raise SystemExit(f"the bench does not compile ({error}); see {folder / 'build.log'}")
    return runner


def simulate(runner, folder, testcase, env):
    environment = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
                   "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", **env}
    with contextlib.redirect_stdout(sys.stderr):
        runner.test(test_module="tb.logic_bench", hdl_toplevel=TOP, testcase=testcase, build_dir=folder,
                    test_dir=folder, extra_env=environment, log_file=folder / f"{testcase}.log")


# RESET TEST

RESET_FIGURES = ("reset_checks", "reset_probes", "reset_unknown_output_bits", "reset_unknown_state_bits",
                 "reset_unknown_bits")


def reset_figures(text):
    """The reset testbench's figures {name: count} and its unknown registers {name: bits}; a figure missing, or
    a total that is not the sum of its parts, fails."""
    figures = {}
    for name in RESET_FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"reset test printed {len(found)} lines of {name}:\n{text[-2000:]}")
        figures[name] = int(found[0])
    if figures["reset_unknown_bits"] != figures["reset_unknown_output_bits"] + figures["reset_unknown_state_bits"]:
        raise SystemExit("reset test: reset_unknown_bits is not the sum of its output and state bits")
    if not figures["reset_checks"] or not figures["reset_probes"]:
        raise SystemExit("reset test: no checks or no probes ran")
    states = {name: int(bits) for name, bits in re.findall(r"^unknown_state (\S+) (\d+)$", text, re.M)}
    if sum(states.values()) != figures["reset_unknown_state_bits"]:
        raise SystemExit("reset test: the unknown registers listed do not add up to reset_unknown_state_bits")
    return figures, states


def reset_test(folder, root=None, details=False):
    """Icarus alone: the reset testbench's unknown output and state bits after reset (reset_unknown_bits), on the
    project or on a copy of it at root. details: (figures, unknown registers) in place of the count."""
    need_icarus()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    base = ROOT if root is None else Path(root)
    sources = RTL if root is None else sorted((base / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(base / "tb" / "reset_tb.sv"),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode:
        raise SystemExit(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if run.returncode:
        raise SystemExit(f"reset test failed to run:\n{run.stdout}{run.stderr}")
    figures, states = reset_figures(run.stdout)
    return (figures, states) if details else figures["reset_unknown_bits"]


# CASES

def case_group(folder, group):
    """One simulator process over a group of cases; returns their results."""
    results = folder / "results.json"
    try:
        simulate(build(folder, always=False), folder, "cases",
                 {"WHIPCORD_CASES": ",".join(group), "WHIPCORD_RESULTS": str(results)})
    except Exception as error:  # the simulator's failure shows as cases without results
        print(f"simulation in {folder}: {error}", file=sys.stderr)
    return json.loads(results.read_text()) if results.exists() else []


def run_cases(names, folder, jobs=JOBS):
    """Every case in its place, split over simulator processes; a case with no result is a failure."""
    need_tools()
    folder.mkdir(parents=True, exist_ok=True)
    build(folder / "sim")
    groups = [names[k::jobs] for k in range(jobs) if names[k::jobs]]
    works = []
    for index in range(len(groups)):
        work = folder / f"cases{index}"
        if work.exists():
            shutil.rmtree(work)
        shutil.copytree(folder / "sim", work)
        works.append(work)
    with ProcessPoolExecutor(max_workers=len(groups)) as pool:
        found = {row["name"]: row for rows in pool.map(case_group, works, groups) for row in rows}
    return [found.get(name, {"name": name, "passed": False, "figures": {}, "notes": ["no result"]})
            for name in names]


def print_cases(rows):
    failures = sum(1 for row in rows if not row["passed"])
    for row in rows:
        figures = " ".join(f"{key}={value}" for key, value in row["figures"].items())
        notes = f"  [{'; '.join(row['notes'])}]" if row["notes"] else ""
        print(f"{'PASS' if row['passed'] else 'FAIL'} {row['name']} {figures}{notes}")
    print(f"failures = {failures}")
    print(f"cases = {len(rows)}")
    return failures


# TRAINING ON A PARAMETER FILE

def train(params, out, seed=1):
    """Train the RTL on Link(LinkParams.load(params)); writes and returns the output table. params may be a
    LinkParams. Raises RuntimeError if the simulation fails or its output is incomplete."""
    need_tools()
    from whipcord.model import LinkParams
    if isinstance(params, (str, Path)):
        try:
            params = LinkParams.load(params)
        except ValueError as error:
            raise RuntimeError(f"training failed: {error}") from None
    RUN.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="train-", dir=RUN))
    try:
        params.save(folder / "params.json")
        params = folder / "params.json"
        runner = build(folder)
        out = Path(out)
        if out.exists():
            out.unlink()
        simulate(runner, folder, "train_link", {"WHIPCORD_TRAIN_PARAMS": str(Path(params).resolve()),
                                                "WHIPCORD_TRAIN_OUT": str(out.resolve()),
                                                "WHIPCORD_SEED": str(int(seed))})
        if not out.exists():
            raise RuntimeError(f"training wrote no output; see {folder}")
        table = check_output(json.loads(out.read_text()))
    except (OSError, ValueError, SystemExit) as error:
        raise RuntimeError(f"training failed: {error}") from None
    shutil.rmtree(folder, ignore_errors=True)
    return table


def main():
    parser = argparse.ArgumentParser(description="logic bench: reset test, cases, training on the link model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("reset")
    listed = commands.add_parser("cases")
    listed.add_argument("names", nargs="*")
    logic = commands.add_parser("logic")
    logic.add_argument("names", nargs="*")
    training = commands.add_parser("train")
    training.add_argument("params")
    training.add_argument("out")
    training.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    if args.command == "train":
        try:
            table = train(args.params, args.out, args.seed)
        except RuntimeError as error:
            raise SystemExit(str(error))
        print(f"train_failures = {table['train_failures']}")
        print(" ".join(f"code_{name} = {code}" for name, code in table["codes"].items()))
        print(f"ccode = {table['ccode']}")
        return

    from tb.cases import all_cases
    known = [case.name for case in all_cases()]
    names = getattr(args, "names", None) or known
    unknown = sorted(set(names) - set(known))
    if unknown:
        raise SystemExit(f"no such case: {', '.join(unknown)}")
    # failed cases are figures; only a simulation that did not run exits non-zero
    if args.command == "logic":
        from whipcord import cpu
        cpu.report_at_exit()
    if args.command in ("reset", "logic"):
        figures, states = reset_test(RUN / "reset", details=True)
        for name, bits in states.items():
            print(f"unknown after reset: {name}, {bits} bits", file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value}")
    if args.command in ("cases", "logic"):
        rows = run_cases(names, RUN)
        print_cases(rows)
        if any(row["notes"] == ["no result"] for row in rows):
            sys.exit("a simulation ended without results")
    print(f"cpu_s = {cpu_seconds():.1f}")


def cpu_seconds():
    """CPU time of this process and of its finished children (the simulators and their worker processes), user
    and system."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    main()
