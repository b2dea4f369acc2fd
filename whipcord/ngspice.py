"""A bench's run folder, model header and cell netlist, and its ngspice runs: signoff's header and netlist when
signoff runs the bench, else the locked file's corner from the kit and the netlists in build/netlist."""

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath '{root}' )\n"


def failed_lines(output):
    """Lines that void a run. "source stepping failed" comes after every other operating-point method has
    failed: what is left is no solution, although ngspice goes on from it."""
    return [line for line in output.splitlines()
            if line.lstrip().lower().startswith(("error", "fatal")) or "Timestep too small" in line
            or "source stepping failed" in line]


def drawn():
    """Cells that a hand run takes from their extraction: WHIPCORD_DRAWN="ctle" (signoff's runs choose for themselves)."""
    return [name for name in os.environ.get("WHIPCORD_DRAWN", "").replace(",", " ").split() if name]


def cell_netlist(cell):
    """build/extracted/CELL.spice (from `signoff extract`) for a cell named in WHIPCORD_DRAWN, else its schematic."""
    return ROOT / (f"build/extracted/{cell}.spice" if cell in drawn() else f"build/netlist/{cell}.spice")


class Bench:
    """One corner's run folder, model header and cell netlist.

    By hand the corner comes from the locked limits file, crossed by temp, vdd and passives where given, and the
    folder defaults to build/run/NAME-CORNER; seed and mismatch pick a mismatch sample of the kit's models."""

    def __init__(self, name, cells, corner="tt", temp=None, vdd=None, passives=None, folder=None, seed=1,
                 mismatch=False):
        self.name = name
        self.corner = os.environ.get("SIGNOFF_CORNER", corner)
        if "SIGNOFF_HEADER" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header, self.netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.made = f"signoff, corner {self.corner}"
        else:
            from whipcord.header import CORNERS, header
            if self.corner not in CORNERS:
                raise SystemExit(f"no corner {self.corner} in the locked limits file")
            crossing = [(key, value) for key, value in (("temp", temp), ("vdd", vdd), ("passives", passives))
                        if value is not None]
            tag = "".join(f"-{key}{value}" for key, value in crossing)
            self.folder = Path(folder or ROOT / "build/run" / f"{name}-{self.corner}{tag}").resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header, self.netlist = self.folder / "header.spice", self.folder / "cells.spice"
            self.header.write_text(header(self.corner, temp, vdd, seed, mismatch, passives))
            paths = [cell_netlist(cell) for cell in cells]
            missing = [str(path) for path in paths if not path.exists()]
            if missing:
                raise SystemExit(f"no netlist {', '.join(missing)}: run make netlist (and signoff extract for a drawn cell)")
            self.netlist.write_text("\n".join(path.read_text() for path in paths))
            self.vdd = CORNERS[self.corner]["vdd"] if vdd is None else vdd
            self.made = (f"benches/{name} by hand, corner {self.corner}" + "".join(f", {k} {v}" for k, v in crossing)
                         + "".join(f", {cell} extracted" for cell in cells if cell in drawn()))
        self.folder.mkdir(parents=True, exist_ok=True)
        text = self.netlist.read_text().lower()
        missing = [cell for cell in cells if f".subckt {cell} " not in text]
        if missing:
            raise SystemExit(f"{self.netlist} lacks {', '.join(missing)}: the bench needs cells {', '.join(cells)}")
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    def simulate(self, name, body, includes=(), title=None):
        """Run NAME.sp in the run folder; an error line, a void operating point or a non-zero exit stops the bench."""
        lines = [title or f"* whipcord-rx {self.name}: {name}", f".include {self.header}", f".include {self.netlist}",
                 *(f".include {path}" for path in includes)]
        try:
            return run_deck(self.folder, name, "\n".join(lines) + f"\n{body}\n.end\n")
        except RuntimeError as failure:
            raise SystemExit(str(failure)) from None

    def table(self, name, columns):
        """A wrdata file of the given number of vectors: (x, [vectors]), repeated points dropped."""
        try:
            data = np.loadtxt(self.folder / name, ndmin=2)
        except (OSError, ValueError) as error:
            raise SystemExit(f"cannot read {name}: {error}") from None
        if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.isfinite(data).all():
            raise SystemExit(f"{name}: {data.shape[1]} columns of {data.shape[0]} rows, expected {2 * columns}")
        # ngspice writes a breakpoint's time twice; keep the later point of each pair
        keep = np.append(np.diff(data[:, 0]) != 0, True)
        return data[keep, 0], data[keep, 1::2]


CPU = []  # (run folder, deck name, CPU seconds) of every ngspice run of this process, in the order they ended


def run_deck(folder, name, text):
    """Write NAME.sp into the folder and run it in batch mode; raises RuntimeError on a failed run. The run's CPU
    seconds (its own rusage from wait4, user and system) go into CPU and the log's last line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    # output into files, not pipes, so that wait4 can reap the run and return its own rusage (thread-safe,
    # unlike a difference of RUSAGE_CHILDREN while another thread runs ngspice)
    with open(folder / f"{name}.stdout", "w+") as out, open(folder / f"{name}.stderr", "w+") as err:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    (folder / f"{name}.stdout").unlink()
    (folder / f"{name}.stderr").unlink()
    seconds = usage.ru_utime + usage.ru_stime
    CPU.append((str(folder), name, seconds))
    (folder / f"{name}.log").write_text(stdout + stderr + f"\n* ngspice CPU seconds (wait4): {seconds:.2f}\n")
    bad = failed_lines(stdout + stderr)
    if process.returncode or bad:
        reason = (bad or [stderr.strip()[-300:] or f"exit {process.returncode}"])[0]
        raise RuntimeError(f"ngspice failed in {name}: {reason}; see {folder}/{name}.log")
    return stdout


def printed(text, name):
    """The number that a run printed as NAME = number; a missing one stops the bench."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise SystemExit(f"the simulation printed no {name}")
