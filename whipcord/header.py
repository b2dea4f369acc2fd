"""Model header for one corner: the kit's combined library section written out as plain includes."""

import argparse
import os
import re
import sys
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
}


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SystemExit(f"no model library at {path}")
    return path


def section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SystemExit(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        else:
            yield line


def header(corner, temp=None, vdd=None, seed=1, mismatch=False):
    setting = CORNERS[corner]
    # The kit's _mm sections set MC_MM_SWITCH=1: device mismatch drawn from the seed below.
    name = f"{setting['process']}_mm" if mismatch else setting["process"]
    text = "\n".join(section(library_path(), name))
    # The kit pairs its passive corners with typical transistors only, so they are swapped in here.
    if setting["res"] != "typical":
        res = "high" if setting["res"] == "high" else "low"
        cap = "high" if setting["cap"] == "high" else "low"
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    temp = setting["temp"] if temp is None else temp
    vdd = setting["vdd"] if vdd is None else vdd
    # ngspice keeps the first seed it reads: a deck holds this one only.
    return f"{text}\n.option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true", help="the kit's _mm section (device mismatch on)")
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.temp, args.vdd, args.seed, args.mismatch))


if __name__ == "__main__":
    main()
