"""Figures of the logic's stock flow run, read from the detailed router's log and DRC report and from the sections
of flow/sta.tcl's reports (each headed '== NAME'). Every figure comes from a line that must be there: a missing
file, section or line, or one that does not read as expected, stops with a non-zero exit and no figure.

    python3 flow/figures.py --route-log 5_2_route.log --drc 5_route_drc.rpt \
        --slow sta_slow.rpt --fast sta_fast.rpt --typical sta_typical.rpt

prints route_violations, setup_slack_ss_ns, hold_slack_ss_ns, setup_slack_ff_ns, hold_slack_ff_ns and
energy_pj_per_bit as 'name = number' on stdout.
"""
import argparse
import re
import sys
from pathlib import Path

BIT_RATE = 4e9          # 2 GBd PAM4: two bits a symbol
SLACK_AGREEMENT = 6e-4  # ns: the worst path's slack and the worst slack, both printed to 4 digits


class ReportError(Exception):
    """A report that is missing, or does not read as expected."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def sections(text):
    """{name: body} of a report whose sections start with '== NAME' lines."""
    found = {}
    name = None
    for line in text.splitlines():
        heading = re.fullmatch(r"== (\S.*?)\s*", line)
        if heading:
            name = heading.group(1)
            if name in found:
                raise ReportError(f"section {name!r} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(text, name):
    found = sections(text)
    if name not in found:
        raise ReportError(f"no section {name!r}")
    return found[name]


# ROUTING

def route_violations(log_text, drc_text):
    """The detailed router's violations after its last iteration, as its log gives them, checked against the
    entries of its DRC report (empty when none is left)."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.M)
    if not counts:
        raise ReportError("the router log has no 'Number of violations' line")
    count = int(counts[-1])
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", log_text, re.M):
        raise ReportError("the router log does not show detail routing completed")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if drc_text.strip() and not listed:
        raise ReportError("the DRC report has lines but no violation entry")
    if listed != count:
        raise ReportError(f"the router log gives {count} violations, its DRC report lists {listed}")
    return count


# TIMING

def path_slacks(body, path_type):
    """Slack of each path in a report_checks section; each path must be of path_type ('max' for setup and
    recovery, 'min' for hold and removal) and its slack's sign must agree with its verdict."""
    if re.search(r"^No paths found", body, re.M):
        raise ReportError("the timing report found no path")
    paths = re.split(r"^Startpoint: ", body, flags=re.M)
    if paths[0].strip():
        raise ReportError(f"unread lines before the first path: {paths[0].strip()[:80]!r}")
    paths = paths[1:]
    if not paths:
        raise ReportError("the timing report has no path")
    slacks = []
    for path in paths:
        start = path.splitlines()[0].strip()
        types = re.findall(r"^Path Type: (\S+)\s*$", path, re.M)
        if types != [path_type]:
            raise ReportError(f"path from {start}: path type {types}, expected ['{path_type}']")
        lines = [line for line in path.splitlines() if "slack" in line]
        if len(lines) != 1:
            raise ReportError(f"path from {start}: {len(lines)} slack lines")
        verdict = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*", lines[0])
        if not verdict:
            raise ReportError(f"path from {start}: unread slack line {lines[0].strip()!r}")
        text, state = verdict.groups()
        if text.startswith("-") != (state == "VIOLATED"):
            raise ReportError(f"path from {start}: slack {text} marked {state}")
        slacks.append(float(text))
    return slacks


def worst_line(text, kind):
    body = section(text, "worst")
    found = re.findall(rf"^{kind} (-?\d+\.\d+)\s*$", body, re.M)
    if len(found) != 1:
        raise ReportError(f"section 'worst': {len(found)} '{kind}' lines")
    return float(found[0])


def worst_slack(text, kind):
    """Worst setup (kind 'setup', paths of type max) or hold (kind 'hold', type min) slack of a corner's report:
    the least over the section's paths, which must agree with the timer's own worst slack."""
    path_type = {"setup": "max", "hold": "min"}[kind]
    least = min(path_slacks(section(text, kind), path_type))
    worst = worst_line(text, kind)
    if abs(least - worst) > SLACK_AGREEMENT:
        raise ReportError(f"{kind}: worst path slack {least} but worst slack {worst}")
    return least


def corner_of(text):
    body = section(text, "corner")
    found = re.findall(r"^corner (\S+) liberty (\S+)\s*$", body, re.M)
    if len(found) != 1:
        raise ReportError("section 'corner' does not name the corner")
    return found[0]


# POWER

def logic_power_w(text):
    """Total power of the design in W, from the 'Total' row of report_power in the 'power' section."""
    body = section(text, "power")
    if not re.search(r"Power \(Watts\)", body):
        raise ReportError("the power report does not give Watts")
    rows = [line for line in body.splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise ReportError(f"the power report has {len(rows)} 'Total' rows")
    number = r"(\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    row = re.fullmatch(rf"Total\s+{number}\s+{number}\s+{number}\s+{number}\s+100(?:\.0+)?%\s*", rows[0])
    if not row:
        raise ReportError(f"unread 'Total' row {rows[0]!r}")
    internal, switching, leakage, total = map(float, row.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"'Total' row does not add up: {rows[0]!r}")
    return total


def energy_pj_per_bit(power_w, bit_rate=BIT_RATE):
    return power_w / bit_rate * 1e12


# FIGURES

def figures(route_log, drc, slow, fast, typical):
    """{name: value} of the run, each read from its report."""
    slow_text, fast_text, typical_text = read(slow), read(fast), read(typical)
    for text, corner in ((slow_text, "slow"), (fast_text, "fast"), (typical_text, "typical")):
        if corner_of(text)[0] != corner:
            raise ReportError(f"the {corner} report is of corner {corner_of(text)[0]}")
    return {
        "route_violations": route_violations(read(route_log), read(drc)),
        "setup_slack_ss_ns": worst_slack(slow_text, "setup"),
        "hold_slack_ss_ns": worst_slack(slow_text, "hold"),
        "setup_slack_ff_ns": worst_slack(fast_text, "setup"),
        "hold_slack_ff_ns": worst_slack(fast_text, "hold"),
        "energy_pj_per_bit": energy_pj_per_bit(logic_power_w(typical_text)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for name in ("route-log", "drc", "slow", "fast", "typical"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)
    try:
        found = figures(args.route_log, args.drc, args.slow, args.fast, args.typical)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
