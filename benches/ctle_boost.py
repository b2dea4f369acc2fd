"""The CTLE's boost at the bank code whose zero lies nearest 300 MHz.

Reads ac_code_0 .. ac_code_31 (ngspice wrdata: f, re, im of the differential gain, outputs over pads) that
benches/ctle_boost.sp wrote in the run folder, fits each code's zero with whipcord/fit.py (the fit of the
CTLE's calibrated zero: one zero, two poles, 10 MHz to 1 GHz), and prints for the chosen code

    boost_db    gain at 1 GHz less the DC gain
    zero_mhz    its fitted zero
    dc_gain_db  its gain at the lowest frequency (1 MHz, where the response is flat to 1e-4 dB)
    code        the bank code

Exits non-zero when any code's file is missing or garbled or its fit fails, and when the deck's log does not
show every slicer latch resolved (input-pair drains near ground): the load would then not be the evaluate
state's, the larger one, that the deck means to apply.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from whipcord.fit import fit, read  # noqa: E402

CODES = range(32)
TARGET_HZ = 300e6        # the zero the specification places the bank around
BOOST_HZ = 1e9           # Nyquist of 2 GBd
DC_HZ = 1e6              # highest frequency taken as DC: the zero is 300 times above it
DRAIN_MAX_V = 0.1        # resolved latch: the input pair's drains are pulled to ground (12 to 17 mV as run)


def code_figures(frequency, response):
    """Zero (Hz), DC gain (dB) and boost (dB) of one code's response."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    zero_hz = fit(frequency, response)["zero_hz"]
    if frequency[0] > DC_HZ * (1 + 1e-9):
        raise ValueError(f"the response starts at {frequency[0]:.4g} Hz, above {DC_HZ:.4g} Hz: no DC gain")
    if frequency[-1] < BOOST_HZ * (1 - 1e-9):
        raise ValueError(f"the response ends at {frequency[-1]:.4g} Hz, below {BOOST_HZ:.4g} Hz")
    gain_db = 20 * np.log10(np.abs(response))
    dc_gain_db = float(gain_db[0])
    # linear in log f between the two points around 1 GHz (the deck's grid holds 1 GHz itself)
    at_boost_db = float(np.interp(math.log10(BOOST_HZ), np.log10(frequency), gain_db))
    return {"zero_hz": zero_hz, "dc_gain_db": dc_gain_db, "boost_db": at_boost_db - dc_gain_db}


def nearest(zeros, target=TARGET_HZ):
    """The code whose zero lies nearest the target; of two equally near, the lower code."""
    if not zeros:
        raise ValueError("no codes")
    return min(sorted(zeros), key=lambda code: abs(zeros[code] - target))


def measure(folder, codes=CODES):
    """{code: figures} for every code, each from its own file in the folder."""
    found = {}
    for code in codes:
        path = Path(folder) / f"ac_code_{code}"
        if not path.is_file():
            raise ValueError(f"{path}: missing (the deck writes one file per code)")
        try:
            found[code] = code_figures(*read(path))
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
    return found


def slicer_drain_max(log_text):
    """The deck's highest slicer input-pair drain voltage, from its line 'slicer_drain_max_v = V'."""
    found = re.findall(r"(?m)^\s*slicer_drain_max_v\s*=\s*(\S+)\s*$", log_text)
    if len(found) != 1:
        raise ValueError(f"the deck's log holds {len(found)} lines 'slicer_drain_max_v = V', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"slicer_drain_max_v is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"slicer_drain_max_v is {value}")
    return value


def check_load(folder):
    """Fails unless every slicer latch sat resolved, so that the load was the evaluate state's."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError(f"{path}: missing (the deck's log)")
    drain = slicer_drain_max(path.read_text(errors="replace"))
    if drain > DRAIN_MAX_V:
        raise ValueError(f"a slicer's input-pair drain sits at {drain:.3f} V, above {DRAIN_MAX_V} V: "
                         "its latch did not resolve, so the load is not the evaluate state's")
    return drain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        sys.exit("no run folder: set SIGNOFF_DIR or give --dir")
    try:
        check_load(args.dir)
        figures = measure(args.dir)
        code = nearest({one: values["zero_hz"] for one, values in figures.items()})
    except (OSError, ValueError) as error:
        sys.exit(f"ctle_boost: {error}")
    print("per code: code, zero (MHz), DC gain (dB), boost at 1 GHz (dB)")
    for one, values in figures.items():
        print(f"  {one:2d} {values['zero_hz'] / 1e6:9.2f} {values['dc_gain_db']:8.3f} {values['boost_db']:7.3f}")
    chosen = figures[code]
    print(f"boost_db = {chosen['boost_db']:.4f}")
    print(f"zero_mhz = {chosen['zero_hz'] / 1e6:.3f}")
    print(f"dc_gain_db = {chosen['dc_gain_db']:.4f}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
