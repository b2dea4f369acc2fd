"""Model header for one corner: the kit's combined library section written out as plain includes."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff/whipcord.limits.toml"


def corners(path=LIMITS):
    """The corners of the locked limits file, the one table that hand runs and signoff share."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"cannot read the corners from {path}: {error}") from None
    result = {}
    for corner in table.get("corner", []):
        try:
            result[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                      "temp": float(corner["temp"]), "res": corner.get("res", "typical"),
                                      "cap": corner.get("cap", "typical")}
        except KeyError as error:
            raise SystemExit(f"{path}: a corner lacks {error}") from None
    if not result:
        raise SystemExit(f"{path} holds no corner")
    return result


CORNERS = corners()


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


def header(corner, temp=None, vdd=None, seed=1, mismatch=False, passives=None):
    """passives: "high" or "low" to cross the corner's transistors with other resistors and capacitors."""
    if corner not in CORNERS:
        raise SystemExit(f"no corner {corner} in {LIMITS}")
    setting = CORNERS[corner]
    # The kit's _mm sections set MC_MM_SWITCH=1: device mismatch drawn from the seed below.
    name = f"{setting['process']}_mm" if mismatch else setting["process"]
    text = "\n".join(section(library_path(), name))
    # The kit pairs its passive corners with typical transistors only, so they are swapped in here.
    passives = passives or (setting["res"] if setting["res"] in ("high", "low") else None)
    if passives is not None:
        if passives not in ("high", "low"):
            raise SystemExit(f"passives must be high or low, not {passives}")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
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
    parser.add_argument("--passives", choices=("high", "low"), help="cross the transistors with these resistors and capacitors")
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.temp, args.vdd, args.seed, args.mismatch, args.passives))


if __name__ == "__main__":
    main()
