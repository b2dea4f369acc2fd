"""The board coupling's baseline wander at one corner: the link model's coupling term against a long transistor
transient (design review R6-1).

Block runs on transistors (those of benches/lane.py): the DC run (the bias block's started operating point and the
CTLE's static transfer), then the ac run of TX, coupling, channel, term and CTLE (whipcord.coupling: the time
constant tau and low-frequency gain G_lf). Then one transient through the same TX, coupling, channel, term, bias
and CTLE with the slicers as load (clocks held low, as in the pulse run): one PRBS7 period of balanced data, then
the +3 level held for RUN_S. The link model puts the slicer input of the held run at

    v(t) = g(G_lf (3 - b(m)))          b(m + 1) = b(m) + (1 - exp(-UI / tau)) (a_m - b(m)),  b(0) = 0

(whipcord.model.baseline; g the static transfer). Prints the coupling's figures, the transistor and model levels
at each CHECK instant after the run's start and their droop from REFERENCE_S on, and fails when the model's droop
misses the transistors' by more than DROOP_LIMIT at any instant. `make wander` runs it at tt (about 5 CPU-minutes);
`--ac-only` stops after the ac run, for the coupling's figures at a corner.
"""

import argparse
import importlib.util
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord import coupling  # noqa: E402
from whipcord.lane import UI, tx_pwl  # noqa: E402
from whipcord.model import NAMES, baseline  # noqa: E402
from whipcord.ngspice import Bench  # noqa: E402
from whipcord.prbs import PERIOD, pam4_symbols  # noqa: E402

_spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)

START = 1e-9  # first TX edge
RUN_S = 4.2e-6  # the held +3 run
CCODE = {"tt": 15, "ss": 6, "ff": 26}  # the calibration loop's code at each corner (bench model)
REFERENCE_S = 50e-9  # droop measured from here on: the balanced data's ISI has long died
CHECK_S = (0.1e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 3e-6, 4e-6)  # instants after the run's start
DROOP_LIMIT = 0.10  # |model - transistors| / transistors, droop at each check instant


class Run(Bench):
    """The corner's run folder, header and cells, with the lane's levels (channel) included."""

    def __init__(self, corner, folder=None):
        super().__init__("wander", lane.CELLS, corner, folder=folder)
        self.command = f"python3 benches/wander.py --corner {self.corner}"

    def simulate(self, name, body, levels=True):
        return super().simulate(name, body, [ROOT / path for path in lane.LEVELS] if levels else (),
                                title=f"* whipcord-rx wander: {name}")


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def held_run_levels():
    """One PRBS7 period of balanced data, then +3 held."""
    return [int(level) for level in pam4_symbols(PERIOD)] + [3]


def source_line(levels, start):
    """The P side's open-circuit source as a PWL voltage source, whose breakpoints keep every edge of the data
    while the held run takes long steps; the last level is held."""
    points = tx_pwl(levels, start)[:-1]  # without the return to zero after the last symbol
    return "vtxp txsp 0 pwl(" + " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points) + ")"


def transient_deck(vdd, ccode, bias, stop):
    middle = {name: 64 for name in NAMES}
    return f"""vdd vdd 0 {vdd}
* BENCH TRANSMITTER: 50 ohm per side, 200 fF pads, board coupling, channel
{coupling.transmitter(source_line(held_run_levels(), START))}
{lane.receiver_front(vdd, ccode, middle, None)}
{lane.nodeset(bias)}
.option klu itl1=1000
.control
* 5 ps steps at most through the data, 1 ns in the held run (the wander moves by 0.01 % of it a ns)
tran 5p {stop:.6g} 0 1n
wrdata held.txt v(outp)-v(outn) v(ibctle)
.endc"""


def model_levels(fit, compression, times):
    """The model's slicer input at times after the first launch (START): g(G_lf (sum of levels) - G_lf b)."""
    levels = np.array(held_run_levels(), float)
    count = int(np.max(times) / UI) + 2
    stream = np.concatenate([levels, np.full(max(0, count - len(levels)), 3.0)])
    b = baseline(stream, fit.tau_s)
    slot = np.floor(np.asarray(times) / UI).astype(int)
    linear = fit.gain_v * (3.0 - b[slot])
    return np.interp(linear, compression["linear_v"], compression["output_v"])


def droop_errors(tran_droop, model_droop):
    """|model - transistors| / |transistors| of each droop; a droop of the wrong sign or a zero fails."""
    tran_droop, model_droop = np.asarray(tran_droop, float), np.asarray(model_droop, float)
    if tran_droop.shape != model_droop.shape or not len(tran_droop) or not np.isfinite(tran_droop).all():
        raise ValueError("the droops must be finite and match")
    if np.any(tran_droop == 0):
        raise ValueError("a transistor droop of zero: the held run shows no wander")
    return np.abs(model_droop - tran_droop) / np.abs(tran_droop)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--ac-only", action="store_true", help="stop after the ac run")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    run = Run(corner, args.dir)
    ccode = CCODE[corner]
    print(f"# {run.made}; ccode {ccode}")

    _, _, pad, out, bias = lane.dc_run(run, ccode)
    compression, gain = lane.static_transfer(pad, out)
    figure("ctle_dc_gain_db", 20 * np.log10(gain))
    fit = coupling.measure(run, lane.receiver_front(run.vdd, ccode, {name: 64 for name in NAMES}, None),
                           lane.nodeset(bias), bias["ibctle"])
    for name, value in coupling.figures(fit).items():
        figure(name, value, 3)
    if not args.ac_only:
        stop = START + PERIOD * UI + RUN_S
        run.simulate("held", transient_deck(run.vdd, ccode, bias, stop))
        time, columns = run.table("held.txt", 2)
        lane.bias_started(time, columns[:, 1], bias["ibctle"], "held")
        run_start = START + PERIOD * UI  # the first held symbol's launch
        # each instant at the decision-like delay of one UI and a half after a launch, so that the held level has
        # fully arrived: the levels are read at run_start + check + 0.75 ns
        settle = 1.5 * UI
        instants = np.array([REFERENCE_S, *CHECK_S]) + settle
        tran = np.interp(run_start + instants, time, columns[:, 0])
        model = model_levels(fit, compression, run_start - START + instants)
        tran_droop, model_droop = tran[0] - tran[1:], model[0] - model[1:]
        errors = droop_errors(tran_droop, model_droop)
        figure("held_level_tran_mv", 1e3 * tran[0])
        figure("held_level_model_mv", 1e3 * model[0])
        x, y = np.asarray(compression["linear_v"]), np.asarray(compression["output_v"])
        figure("held_slope", float(np.interp(3 * fit.gain_v, 0.5 * (x[1:] + x[:-1]), np.diff(y) / np.diff(x))), 4)
        for check, t_droop, m_droop, error in zip(CHECK_S, tran_droop, model_droop, errors):
            label = f"{1e9 * check:.0f}ns"
            figure(f"droop_tran_{label}_mv", 1e3 * t_droop, 3)
            figure(f"droop_model_{label}_mv", 1e3 * m_droop, 3)
            figure(f"droop_error_{label}_pct", 100 * error, 2)
        figure("droop_error_max_pct", 100 * float(errors.max()), 2)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figure("bench_cpu_s", used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime, 1)
    if not args.ac_only and errors.max() > DROOP_LIMIT:
        raise SystemExit(f"the model's wander misses the transistors' by {100 * errors.max():.1f} % "
                         f"(limit {100 * DROOP_LIMIT:.0f} %)")


if __name__ == "__main__":
    main()
