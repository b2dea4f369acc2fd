"""The CI's CPU table: every bench run's CPU seconds, read from the logs that signoff keeps of each run, with the
sum in CPU-minutes and the CI's wall time.

signoff writes each run of a bench into OUT/spec/BENCH/POINT/ (a fault's reruns into OUT/faults/FAULT/run/spec/
BENCH/POINT/): a command bench's output is command.log, a deck's ngspice output run.log and its post script's
post.log. A command bench prints its CPU time as `cpu_s = N` (whipcord/cpu.py); a plain deck asks ngspice with
`rusage time` at the end of its .control block, which prints `Total analysis time (seconds) = N` (the analyses
alone, without reading the deck), and a post script's own `cpu_s` adds to it.

A bench of a configuration with no run folder, a run that printed no time, or a time that is no number is listed
as such and makes the table exit non-zero: it is never counted as zero.

    python3 -m whipcord.cputable signoff/whipcord.toml build/signoff/whipcord [CONFIG OUT ...] [--wall SECONDS]
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CPU_LINE = re.compile(r"(?m)^\s*cpu_s\s*=\s*(\S+)\s*$")
ANALYSIS_LINE = re.compile(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$")


def number(text):
    """float(text) for a finite, non-negative number, else None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) and value >= 0 else None


def run_seconds(folder):
    """(seconds, None) of one run folder, or (None, what is wrong). A command's last cpu_s counts; for a deck the
    last total analysis time, plus its post script's cpu_s where it printed one."""
    folder = Path(folder)
    command, deck, post = (folder / name for name in ("command.log", "run.log", "post.log"))
    if command.exists():
        found = CPU_LINE.findall(command.read_text(errors="replace"))
        if not found:
            return None, "no cpu_s in command.log"
        value = number(found[-1])
        return (value, None) if value is not None else (None, f"unparsed cpu_s = {found[-1]}")
    if deck.exists():
        found = ANALYSIS_LINE.findall(deck.read_text(errors="replace"))
        if not found:
            return None, "no analysis time in run.log (the deck lacks rusage time)"
        value = number(found[-1])
        if value is None:
            return None, f"unparsed analysis time {found[-1]}"
        if post.exists():
            extra = CPU_LINE.findall(post.read_text(errors="replace"))
            if extra:
                more = number(extra[-1])
                if more is None:
                    return None, f"unparsed cpu_s = {extra[-1]} in post.log"
                value += more
        return value, None
    return None, "no command.log or run.log"


def benches(config):
    """The [[bench]] names of a configuration file."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"cannot read {config}: {error}") from None
    names = [bench.get("name") for bench in table.get("bench", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise SystemExit(f"{config} names no benches")
    return names


def rows(config, out):
    """[(config, fault, bench, point, seconds, problem)] of one configuration's signoff folder: every run found, and
    a row with problem 'missing' for each bench without a clean run."""
    name, out = Path(config).stem, Path(out)
    found = []
    for folder in sorted(out.glob("**/spec/*/*")):
        if not folder.is_dir():
            continue
        parts = folder.relative_to(out).parts
        prefix = parts[:-3]
        fault = prefix[1] if len(prefix) >= 2 and prefix[0] == "faults" else "/".join(prefix)
        seconds, problem = run_seconds(folder)
        found.append((name, fault, parts[-2], parts[-1], seconds, problem))
    clean = {bench for _, fault, bench, _, _, _ in found if not fault}
    for bench in benches(config):
        if bench not in clean:
            found.append((name, "", bench, "-", None, f"missing: no run folder under {out}/spec/{bench}"))
    return found


def table(entries, wall=None):
    """The printed table and the number of runs without a time."""
    lines = [f"{'config':<10} {'fault':<22} {'bench':<16} {'point':<14} {'cpu_s':>9}"]
    total, bad = 0.0, 0
    for config, fault, bench, point, seconds, problem in entries:
        shown = f"{seconds:9.1f}" if problem is None else f"{'?':>9}  {problem}"
        lines.append(f"{config:<10} {fault or '-':<22} {bench:<16} {point:<14} {shown}")
        if problem is None:
            total += seconds
        else:
            bad += 1
    by_bench = {}
    for config, fault, bench, _, seconds, problem in entries:
        if problem is None:
            key = f"{config}:{bench}" + (" (faults)" if fault else "")
            by_bench[key] = by_bench.get(key, 0.0) + seconds
    lines.append("CPU-minutes by bench: " + ", ".join(f"{key} {value / 60:.1f}" for key, value in by_bench.items()))
    lines.append(f"CPU time of the bench runs: {total:.1f} s = {total / 60:.1f} CPU-minutes over "
                 f"{len(entries) - bad} runs" + (f"; {bad} runs without a time, not counted (listed with ?)" if bad else ""))
    if wall is not None:
        lines.append(f"CI wall time: {wall:.0f} s = {wall / 60:.1f} minutes")
    return "\n".join(lines), bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("pairs", nargs="+", help="CONFIG OUT: a configuration and its signoff folder, as many as run")
    parser.add_argument("--wall", type=float, help="the CI's wall time so far, seconds")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        raise SystemExit("give each configuration with its signoff folder: CONFIG OUT ...")
    entries = []
    for config, out in zip(args.pairs[::2], args.pairs[1::2]):
        if not Path(out).is_dir():
            entries.append((Path(config).stem, "", "*", "-", None, f"missing: no signoff folder {out}"))
            continue
        entries += rows(config, out)
    text, bad = table(entries, args.wall)
    print(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
