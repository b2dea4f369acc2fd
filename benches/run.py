"""Run a plain bench deck at one corner, outside signoff: models, parameters and every cell netlist go in front."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord.header import header  # noqa: E402
from whipcord.ngspice import cell_netlist  # noqa: E402

LEVELS = ["slicer_phase", "demux", "whipcord_rx"]


def netlists(only=None):
    """Every cell's netlist (a cell named in WHIPCORD_DRAWN from build/extracted, as signoff extract writes it)."""
    cells = [cell_netlist(path.stem) for path in sorted((ROOT / "build/netlist").glob("*.spice"))]
    if only is not None:
        cells = [cell_netlist(name) for name in only]
        missing = [str(path) for path in cells if not path.exists()]
        if missing:
            raise SystemExit(f"missing netlists: {', '.join(missing)}")
    if not cells and only is None:
        raise SystemExit("no cell netlists in build/netlist: run make netlist")
    levels = [] if only else [ROOT / "spice" / f"{name}.spice" for name in LEVELS if (ROOT / "spice" / f"{name}.spice").exists()]
    return [*cells, *levels]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--passives", choices=("high", "low"), help="cross the corner's transistors with these passives")
    parser.add_argument("--dir", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--cells", help="comma-separated cells to include (default: every netlist and level)")
    args = parser.parse_args()

    deck = Path(args.deck).resolve()
    lines = deck.read_text().split("\n")
    folder = Path(args.dir or ROOT / "build/run" / f"{deck.stem}-{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    includes = "\n".join(f".include {path}" for path in netlists([name for name in args.cells.split(",") if name] if args.cells is not None else None))
    body = "\n".join(lines[1:])
    (folder / "deck.sp").write_text(f"{lines[0]}\n{header(args.corner, args.temp, args.vdd, passives=args.passives)}{includes}\n{body}\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    if done.returncode != 0 or "Error" in done.stdout or "error" in done.stderr.lower():
        sys.stderr.write(done.stderr)
        raise SystemExit(f"ngspice failed; see {folder}/run.log")


if __name__ == "__main__":
    main()
