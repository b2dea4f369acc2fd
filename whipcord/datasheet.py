"""The datasheet's results section (doc/results.rst) from the outputs of one signoff run.

Reads, for each configuration in signoff/, the run's report.json, spec/values.csv, spec/table.md and the lane and
model benches' logs, and the configuration itself for the rows' limits, corners and benches. A row's status is
signoff's own, from table.md; a row with no values is "not measured" whatever else the files say.
"""

import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = {"met": "met", "missed": "unmet", "measured": "measured", "not measured": "not measured"}
DISPLAY = {"ctle": "CTLE"}
FIGURE_LINE = re.compile(r"^\s*(\w[\w.+-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Figures that the lane and model benches print beside their rows: bench, names joined by " / ", what, unit, source
BENCH_FIGURES = (
    ("lane", ("eye_height_mv",), "smallest inner eye height at the slicer inputs", "mV", "transistors"),
    ("lane", ("eye_width_ps",), "smallest inner eye width at the slicer inputs, open at some threshold (narrower "
     "at the slicers' fixed one)", "ps", "transistors"),
    ("lane", ("outer_level_p_mv", "outer_level_n_mv"), "outer levels at the slicer inputs", "mV", "transistors"),
    ("lane", ("lane_power_mw",), "lane power over the PRBS7 run", "mW", "transistors"),
    ("model", ("eye_height_mv", "eye_width_ps"), "the same eye on the link model, height / width", "mV / ps",
     "model"),
    ("model", ("ccode", "rcode"), "ccode / rcode set by the calibration loop", "", "logic on the model"),
    ("model", ("code_p0t0", "code_p0t1", "code_p0t2"), "threshold codes t0 / t1 / t2, phase 0", "",
     "logic on the model"),
    ("model", ("code_p1t0", "code_p1t1", "code_p1t2"), "threshold codes t0 / t1 / t2, phase 1", "",
     "logic on the model"),
    ("model", ("sample_phase_ps", "pulse_peak_delay_ps"), "sampling phase after launch / pulse peak", "ps",
     "model"),
    ("model", ("pulse_cursor_mv", "pulse_post_cursor_mv"), "pulse per level unit: cursor / first post-cursor",
     "mV", "transistors"),
)


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = None
    samples: int = 0
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit(self):
        words = [f"at least {_number(self.min)}" if self.min is not None else "",
                 f"at most {_number(self.max)}" if self.max is not None else ""]
        return ", ".join(word for word in words if word) or "none"


@dataclass
class Config:
    name: str
    kind: str
    corners: list
    typical: str  # the corner of mismatch samples
    rows: list
    benches: dict
    drawn: set
    root: Path


def _toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


def load_config(path, root=Path(".")):
    """A signoff configuration with what it includes: corners, rows in signoff's order, benches, drawn cells."""
    path = Path(path)
    own = _toml(path)
    included = own.get("include", [])
    parts = [_toml(root / name) for name in ([included] if isinstance(included, str) else included)] + [own]
    kinds = {part["kind"] for part in parts if "kind" in part}
    if len(kinds) != 1:
        raise ValueError(f"{path}: no single kind among its files")
    entries = [corner for part in parts for corner in part.get("corner", [])]
    if not entries:
        raise ValueError(f"{path}: no corners")
    corners = [corner["name"] for corner in entries]
    typical = next((corner["name"] for corner in entries if corner.get("process") == "tt"
                    and corner.get("res", "typ") == "typ" and corner.get("cap", "typ") == "typ"), corners[0])
    rows = []
    for part in parts:
        for entry in part.get("spec", []):
            try:
                row = Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                          unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
                          stretch=bool(entry.get("stretch", False)), corners=entry.get("corners"),
                          samples=int(entry.get("samples", 0)), at=entry.get("at", {}))
            except KeyError as error:
                raise ValueError(f"{path}: a [[spec]] row without {error}") from None
            rows.append(row)
    benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
    library = own.get("library", {})
    drawn = set(library.get("cells", [])) if library.get("layout") else set()
    drawn |= {cell["name"] for cell in own.get("cell", []) if cell.get("layout")}
    return Config(name=own.get("name", path.stem), kind=kinds.pop(), corners=corners, typical=typical, rows=rows,
                  benches=benches,
                  drawn=drawn, root=root)


def configurations(root=Path(".")):
    """Every configuration in signoff/, the lane's (kind models) first."""
    paths = [path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")]
    if not paths:
        raise ValueError(f"no signoff configuration under {root / 'signoff'}")
    configs = [load_config(path, root) for path in paths]
    return sorted(configs, key=lambda config: (config.kind != "models", config.name))


def row_corners(config, row):
    """The corners at which signoff holds a row: its own, the typical one for mismatch samples, or every one."""
    if row.corners:
        return list(row.corners)
    if row.samples:
        return [config.typical]
    return list(config.corners)


# SOURCE OF A FIGURE

def deck_cells(path):
    """Subcircuits that a deck instantiates, less the kit's devices."""
    text = Path(path).read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    cells = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and not words[-1].lower().startswith("sky130_"):
            cells.append(words[-1])
    return cells


def transistors(config, bench):
    if bench is None:
        return "transistors"
    if "cell" in bench:
        cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    elif "deck" in bench:
        try:
            cells = deck_cells(config.root / bench["deck"])
        except OSError:
            return "transistors"
    else:
        cells = []
    drawn = [cell for cell in dict.fromkeys(cells) if cell in config.drawn]
    if not drawn:
        return "transistors, schematic"
    text = "transistors, extracted " + ", ".join(DISPLAY.get(cell, cell) for cell in drawn)
    return text + (", other blocks schematic" if any(cell not in config.drawn for cell in cells) else "")


def source(config, row):
    """What made a row's figure, as its about says: the logic, the model, or transistors (and which netlists)."""
    bench = config.benches.get(row.bench)
    if bench is not None and bench.get("no_corners"):
        return "logic"
    about = row.about.lower()
    words = set(re.findall(r"[a-z]+", about))
    if "transistors" in words:
        netlists = transistors(config, bench)
        return f"model and {netlists}" if re.search(r"\bmodel (against|and) transistors\b", about) else netlists
    if "model" in words:
        return "model"
    if "logic" in words:
        return "logic"
    return transistors(config, bench)


# RUN OUTPUTS

def read_values(path, config):
    """{row: [(where, value)]} from values.csv; every row, corner and unit must be the configuration's."""
    rows = {row.name: row for row in config.rows}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, _ = line
        if name not in rows:
            raise ValueError(f"{path}:{number}: no row {name!r} in configuration {config.name}")
        if not where or where.split()[0] not in config.corners:
            raise ValueError(f"{path}:{number}: {where!r} names no corner of {config.name}")
        if unit != rows[name].unit:
            raise ValueError(f"{path}:{number}: unit {unit!r}, but row {name} is in {rows[name].unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {text!r} is not finite")
        values.setdefault(name, []).append((where, value))
    return values


def _cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_statuses(path):
    """[(about, status words, stretch)] from table.md, in its order."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise ValueError(f"{path}: not signoff's table of rows")
    result = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise ValueError(f"{path}:{number}: {len(cells)} columns, not {len(TABLE_HEADER)}")
        text = cells[-1]
        stretch = text.endswith(" (stretch)")
        text = text.removesuffix(" (stretch)").removesuffix(" on the schematic")
        if text not in STATUS_WORDS:
            raise ValueError(f"{path}:{number}: unknown status {cells[-1]!r}")
        result.append((cells[0], STATUS_WORDS[text], stretch))
    return result


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if (not isinstance(report, dict) or not isinstance(report.get("verdict"), str)
            or not isinstance(report.get("checks"), dict)
            or not all(isinstance(check, dict) and isinstance(check.get("items"), list) and "status" in check
                       for check in report["checks"].values())):
        raise ValueError(f"{path}: not a signoff report (verdict, checks with status and items)")
    return report


def read_figures(path):
    """{name: value} of the 'name = number' lines of a bench log; the last one counts."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ONE CONFIGURATION'S RESULTS

@dataclass
class Result:
    row: Row
    values: list  # (where, value)
    status: str  # met, unmet, measured, not measured (not in this run)
    source: str


def results(config, folder):
    """Every row of the configuration with its values and status from the run's folder for it."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", config)
    statuses = read_statuses(folder / "spec" / "table.md")
    known = {row.about or row.name for row in config.rows}
    strays = [about for about, _, _ in statuses if about not in known]
    if strays:
        raise ValueError(f"{folder}: table.md holds rows that configuration {config.name} has not: {strays[0]!r}")
    by_about = {}
    for about, status, stretch in statuses:
        by_about.setdefault(about, []).append((status, stretch))
    found = []
    for row in config.rows:
        said = by_about.get(row.about or row.name, [])
        status, stretch = said.pop(0) if said else ("not in this run", row.stretch)
        if stretch != row.stretch:
            raise ValueError(f"{folder}: table.md and the configuration disagree on whether {row.name} is stretch")
        measured = values.get(row.name, [])
        if status == "not in this run" and measured:
            raise ValueError(f"{folder}: row {row.name} has values but no line in table.md")
        if not measured:
            status = "not measured" + (" (not in this run)" if status == "not in this run" else "")
        elif status == "not measured":
            raise ValueError(f"{folder}: row {row.name} has values, but table.md says it was not measured")
        found.append(Result(row=row, values=measured, status=status, source=source(config, row)))
    return found


# FORMATTING

def _number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 1e6 or abs(value) < 1e-3:
        return f"{value:.3g}"
    return f"{value:.4g}"


def worst(row, numbers):
    """The value nearest to failing its limit (the largest against a max, the smallest against a min)."""
    def margin(value):
        above = value - row.min if row.min is not None else math.inf
        below = row.max - value if row.max is not None else math.inf
        return min(above, below)
    return min(numbers, key=margin)


def _condition(text):
    match = re.fullmatch(r"temp=(-?[\d.]+)", text)
    return f"{match.group(1)} C" if match else text


def corner_cell(config, result, corner):
    """What one corner's column shows for a row."""
    if corner not in row_corners(config, result.row):
        return "n/a"
    here = [(where.split(" ", 1)[1] if " " in where else "", value) for where, value in result.values
            if where.split()[0] == corner]
    if not here:
        return "not measured"
    if len(here) == 1 and not here[0][0]:
        return _number(here[0][1])
    if result.row.samples:
        numbers = [value for _, value in here]
        spread = f"{_number(min(numbers))} to {_number(max(numbers))}"
        if min(numbers) == max(numbers):
            return f"{_number(numbers[0])} in all {len(numbers)} samples"
        if result.row.min is None and result.row.max is None:
            return f"{spread} over {len(numbers)} samples"
        return f"{_number(worst(result.row, numbers))} worst of {len(numbers)} samples ({spread})"
    return ", ".join(f"{_number(value)} ({_condition(where)})" for where, value in here)


def status_text(result):
    return result.status + (" (stretch)" if result.row.stretch else "")


def rst(text):
    """Free text for a table cell, with reStructuredText's markup characters taken literally."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    # a cell of punctuation alone would read as a bullet or a section's underline
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


def list_table(header, rows, widths=None, title=""):
    lines = [f".. list-table::{(' ' + title) if title else ''}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (cell or "\\-"))
    return lines + [""]


def paragraph(text, indent=""):
    return textwrap.fill(text, width=110, initial_indent=indent, subsequent_indent=" " * len(indent),
                         break_long_words=False, break_on_hyphens=False).splitlines() + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def rows_table(config, found):
    header = ["Row", "Figure", "Unit", "Limit"] + config.corners + ["Bench", "Source", "Status"]
    body = []
    for result in found:
        row = result.row
        body.append([f"``{row.name}``", rst(row.about or row.name), rst(row.unit), rst(row.limit())]
                    + [rst(corner_cell(config, result, corner)) for corner in config.corners]
                    + [f"``{row.bench}``", rst(result.source), rst(status_text(result))])
    return list_table(header, body, [10, 28, 5, 8] + [8] * len(config.corners) + [6, 12, 8])


def bench_figures_table(config, folder):
    """The lane and model benches' other printed figures at every corner, from their logs."""
    body = []
    for bench, names, what, unit, kind in BENCH_FIGURES:
        if bench not in config.benches:
            continue
        cells = []
        for corner in config.corners:
            log = Path(folder) / "spec" / bench / corner / "command.log"
            figures = read_figures(log) if log.is_file() else {}
            if all(name in figures for name in names):
                cells.append(" / ".join(_number(figures[name]) for name in names))
            else:
                cells.append("not measured")
        if kind == "transistors":
            kind = transistors(config, config.benches[bench])
        body.append([rst(what), rst(unit)] + cells + [f"``{bench}``", rst(kind)])
    if not body:
        return []
    return list_table(["Figure", "Unit"] + config.corners + ["Bench", "Source"], body,
                      [30, 6] + [10] * len(config.corners) + [6, 16])


def energy_table(config, found):
    """Energy per bit: the analog lane at every corner, the logic at the flow's typical corner, and their sum."""
    by_name = {result.row.name: result for result in found}
    if "energy_lane" not in by_name or "energy_logic" not in by_name:
        return []
    lane, logic = by_name["energy_lane"], by_name["energy_logic"]
    total = []
    for corner in config.corners:
        parts = [dict((where, value) for where, value in result.values).get(corner) for result in (lane, logic)]
        if corner not in row_corners(config, logic.row):
            total.append("n/a")
        elif None in parts:
            total.append("not measured")
        else:
            total.append(_number(round(sum(parts), 3)))
    body = [[rst("analog lane, from its supply current over the PRBS7 run")]
            + [rst(corner_cell(config, lane, corner)) for corner in config.corners]
            + [f"``{lane.row.bench}``", rst(lane.source)],
            [rst("logic, from the routed netlist's power at the word rate")]
            + [rst(corner_cell(config, logic, corner)) for corner in config.corners]
            + [f"``{logic.row.bench}``", rst(logic.source)],
            ["both"] + total + ["", "the sum of the two rows"]]
    return list_table(["Energy per bit (pJ)"] + config.corners + ["Bench", "Source"], body,
                      [30] + [10] * len(config.corners) + [6, 18])


def signoff_lines(config, report, found):
    """What the run's report leaves standing: failed items, with their open reasons, and stretch rows not met."""
    lines = paragraph(f"Configuration ``{config.name}``: verdict SIGNOFF {rst(report['verdict'].upper())}, "
                      + ("a release run (``signoff run --release``)." if report.get("release")
                         else "not a release run (``signoff run`` without ``--release``)."))
    body = []
    for name, check in report["checks"].items():
        if check["status"] == "n/a":
            continue
        items = check["items"]
        passed = sum(item.get("status") == "pass" for item in items)
        body.append([f"``{name}``", rst(str(check["status"])), f"{passed} of {len(items)}"])
    if body:
        lines += list_table(["Check", "Status", "Items passed"], body, [20, 10, 10])
    standing = []
    for name, check in report["checks"].items():
        for item in check["items"]:
            if item.get("status") != "pass":
                text = f"``{name}: {item.get('name', '?')}``: {rst(str(item.get('text', '')))}"
                if "pending" in item:
                    text += f" (open: {rst(str(item['pending']))})"
                standing.append(text)
    for result in found:
        if result.row.stretch and result.status not in ("met", "measured"):
            standing.append(f"stretch row ``{result.row.name}``: {result.status}")
        elif result.status.endswith("(not in this run)"):
            standing.append(f"row ``{result.row.name}``: {result.status}")
    if standing:
        lines += ["Still standing in this run:", ""] + [f"- {text}" for text in standing] + [""]
    else:
        lines += ["Nothing stands in this run.", ""]
    return lines


# THE FILE

def generate(run, commit, root=Path("."), configs=None, shown_run=None, copy=False):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ValueError(f"{commit!r} is not a commit")
    run = Path(run)
    shown_run = shown_run or str(run)
    command = f"python3 -m whipcord.datasheet --run {shown_run} --commit {commit}"
    lines = [f".. Generated by {command}", f"   from the signoff run of commit {commit}. Do not edit by hand.", ""]
    lines += heading("Results", "=")
    lines += paragraph(f"This section is generated by ``{command}`` from the outputs of the signoff run of commit "
                       f"{commit}"
                       + (f", whose build/signoff folder was copied to {shown_run}" if copy else "")
                       + ". It is not edited by hand: the command is run again on each new run.")
    lines += paragraph("Each row is a row of the specification (the locked limits) or one of the project's own, "
                       "with its value at every corner as signoff measured it. Rows with samples are fixed-seed "
                       "mismatch runs at the typical corner, and rows with temperatures are run at both ends of the "
                       "range at each corner. The status is signoff's. A row without values is not measured, and a "
                       "stretch row gates nothing. Source says what made the figure: transistors (with the drawn "
                       "CTLE's capacitance-only extraction where the bench simulates it, and schematic netlists with "
                       "junction areas and estimated wire loads for the other blocks), the link model, or the logic.")
    energy, standing = [], []
    for config in configs or configurations(root):
        folder = run / config.name
        report = read_report(folder / "report.json")
        found = results(config, folder)
        lines += heading(f"Rows of configuration {config.name}", "-")
        lines += rows_table(config, found)
        figures = bench_figures_table(config, folder)
        if figures:
            lines += paragraph(f"Other figures printed by the lane and model benches of the same run "
                               f"(configuration {config.name}):") + figures
        energy += energy_table(config, found)
        standing += signoff_lines(config, report, found)
    if energy:
        lines += heading("Energy per bit of the lane and the logic", "-") + energy
    lines += heading("Sign-off", "=")
    lines += paragraph(f"This section is generated from the report.json of each configuration in the signoff run of "
                       f"commit {commit}, the run named under Results. Once the project has run ``signoff run "
                       "--release``, the generator is run again on that run's outputs, and this section then lists "
                       "what the release run leaves standing.") + standing
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m whipcord.datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="signoff's build/signoff folder of the run, or a copy of it")
    parser.add_argument("--commit", required=True, help="the commit that the run built")
    parser.add_argument("--out", default="doc/results.rst")
    args = parser.parse_args(argv)
    root = Path(".").resolve()
    run = Path(args.run).resolve()
    inside = run.is_relative_to(root)
    shown = str(run.relative_to(root)) if inside else run.name
    try:
        text = generate(run, args.commit, root, shown_run=shown, copy=not inside)
    except (ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: {text.count(chr(10))} lines from the run of commit {args.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
