import contextlib
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tb.run import RTL, need_tools  # noqa: E402

TOP = "drift_tb"
# Verilator runs the 6.3 million clk250 cycles of the 1e8-bit replay in seconds, where Icarus takes about 25,000
# cycles a second; the logic bench and the training runs stay on Icarus
SIMULATOR = "verilator"
BUILD_ARGS = {"verilator": ["--timing", "-Wno-fatal", "-O3"], "icarus": ["-g2012"]}


def run(config, folder, built=None):
    """Train the RTL on the ramp's first point and replay the drift into it (tb/drift_bench.py). config: the
    bench's table (points, blocks, seed, out; optionally bank_words, plant_errors, known_answer, swap_bits,
    noise_v, jitter_s, simulator). built: a folder where run built the same simulator and bank size before.
    Returns the result table; raises RuntimeError when the simulation or its output fails."""
    need_tools()
    import cocotb_tools.runner as cocotb_runner
    from cocotb_tools.runner import get_runner
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = dict(config)
    config.setdefault("simulator", SIMULATOR)
    config.setdefault("words_file", str(folder / "drift_words.hex"))
    out = Path(config.setdefault("out", str(folder / "drift.json")))
    if out.exists():
        out.unlink()
    (folder / "drift_config.json").write_text(json.dumps(config, indent=1) + "\n")
    simulator = config.get("simulator", SIMULATOR)
    if simulator not in BUILD_ARGS:
        raise RuntimeError(f"the drift replay runs on {' or '.join(BUILD_ARGS)}, not {simulator}")
    # the simulator's build uses one core, as the bench's other processes
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    runner = get_runner(simulator)
    parameters = {"BANK_WORDS": int(config["bank_words"])} if "bank_words" in config else {}
    environment = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
                   "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
                   "WHIPCORD_DRIFT": str(folder / "drift_config.json")}
    build = Path(built).resolve() if built else folder
    try:
        with contextlib.redirect_stdout(sys.stderr):
            # in a folder built before, the build finds its objects up to date
            runner.build(sources=[*RTL, ROOT / "tb" / "drift_tb.sv"], hdl_toplevel=TOP, build_dir=build,
                         timescale=("1ns", "1ps"), build_args=BUILD_ARGS[simulator], parameters=parameters,
                         always=True, log_file=folder / "build.log")
            runner.test(test_module="tb.drift_bench", hdl_toplevel=TOP, testcase="drift", build_dir=build,
                        test_dir=folder, extra_env=environment, plusargs=[f"+drift_words={config['words_file']}"],
                        log_file=folder / "drift.log")
    except (Exception, SystemExit) as error:  # noqa: BLE001 - the runner reports its failures in its log
        raise RuntimeError(f"the drift simulation failed ({error!r}); see {folder / 'drift.log'}") from None
    if not out.exists():
        raise RuntimeError(f"the drift simulation wrote no result; see {folder / 'drift.log'}")
    try:
        return json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise RuntimeError(f"the drift result {out} is garbled: {error}") from None
