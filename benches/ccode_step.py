"""The lane with a CTLE code step in traffic, at one corner. As the lane bench: block runs on transistors give the
link model's parameters and the logic trains on the model; then the corner's whole transistor deck carries PRBS7 on
the trained threshold codes and rcode, while ccode steps from 15 to 16 in the middle of the run, and the bits are
compared with those sent.

The step: all five ccode bits move together on one linear edge (125 ps, 100 ps from 10 to 90 %) through 50 ohm,
as the outputs of the logic's ccode register, at a word boundary: the slicers' sampling instant of symbol 80,
the first of the sixth 16-symbol (32-bit) word. 15 to 16 is the step on which a binary bank switches every bit;
the unit-decoded bank switches unit 15 on each side, and the run checks that its gate t[15] did switch.

Prints errors and bits (over the whole compared run), the step's time, the words compared on either side of it,
the eyes before and after it, and the unit gate's delay (whipcord/ccode_step.py). Under signoff the lane bench at tt
runs step_run beside its own PRBS7 run, on the same block runs and training, and prints these figures as
ccode_step_...; by hand,
`python3 benches/ccode_step.py --corner tt` runs it alone (add WHIPCORD_DRAWN=ctle for the extracted CTLE).
Exits non-zero when a simulation fails or the step does not fall inside the compared run.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import cpu  # noqa: E402
from whipcord.blocks import LANE_CELLS, PIN_RISING, START, Corner, link_params, rotator_lock, rotator_place, train  # noqa: E402
from whipcord.ccode_step import report, step_run  # noqa: E402
from whipcord.model import NAMES  # noqa: E402


class Run(Corner):
    """One corner's run folder, model header and cell netlist, and the command line that repeats the run."""
    title = "* whipcord-rx ccode step"

    def __init__(self, args):
        super().__init__("ccode_step", LANE_CELLS, args.corner, None, None, None, args.dir)
        self.command = f"python3 benches/ccode_step.py --corner {self.corner}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    args = parser.parse_args()
    cpu.report_at_exit()
    run = Run(args)

    # BLOCK RUNS -> MODEL, TRAINING ON THE MODEL, THE ROTATOR'S CODE (as the lane bench)
    params, ccodes, bias = link_params(run)
    rotator = rotator_place(run, rotator_lock(run), (START + params.phase - PIN_RISING) % 1e-9)
    table, codes = train(run, params)
    rcode = int(table["rcode"])
    for name in NAMES:
        print(f"code_{name} = {codes[name]}")
    print(f"ccode_trained = {int(table['ccode'])}")
    print(f"rcode = {rcode}")
    print(f"train_failures = {int(table['train_failures'])}")

    # TRANSISTOR LANE WITH THE STEP
    report(step_run(run, params, codes, rcode, bias, rotator))


if __name__ == "__main__":
    main()
