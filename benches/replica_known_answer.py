"""Replica known answers under the kit's device mismatch, at tt: one ngspice session a seed.
Per seed: the comparator's input-referred offset at the balance code (Vc - Vr where cmp flips, from a bisection
of the chg width), then one run of three cycles: chg for 2 periods, held low, 2 periods again. The zero-period
cycle compares 0 V against Vr and must read cmp = 0; a two-period cycle must read cmp = 1.
Exits non-zero on a failed simulation, a wrong known answer, or no offset of each sign among the seeds."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from whipcord.header import header  # noqa: E402
from whipcord import cpu  # noqa: E402
from whipcord.ngspice import run_deck  # noqa: E402

CODE = 15  # lower code of the typical dither pair (balance 15.6 at tt)
STEPS = 8  # bisection cycles: 2.4 ns / 2^8 = 9 ps of chg, about 0.5 mV of Vc
WINDOW = (6.8e-9, 9.2e-9)  # chg widths: Vc - Vr from about -65 to +65 mV at code 15

# Cycle k starts at 40k ns: rst 1..9 ns, chg from 9 ns for n periods of 8 ns (0 = held low),
# cmpclk 2 ns after chg falls (after 8 ns when held low), high 8 ns; cmp read 38 ns into the cycle.
BODY = """replica_known_answer: replica known answers and comparator offset, seed @SEED@
* Logic drives rst, chg, cmpclk from flip-flops: 50 ps edges behind 50 Ohm. Code bits from DC sources.
.param code=@CODE@ tr=50p na=2 nb=0 nc=2
.param wa={8n*max(na,1)} wb={8n*max(nb,1)} wc={8n*max(nc,1)}
.param ha={na>0 ? vdd : 0} hb={nb>0 ? vdd : 0} hc={nc>0 ? vdd : 0}
.param ta={9n+wa+2n} tb={49n+wb+2n} tc={89n+wc+2n}

Vdd vdd 0 {vdd}
Iib 0 ib 20u
Vr4 r4 0 {vdd*floor(code/16)}
Vr3 r3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vr2 r2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vr1 r1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vr0 r0 0 {vdd*(code-2*floor(code/2))}
Vrst rst_s 0 PWL(0 0 1n 0 {1n+tr} {vdd} 9n {vdd} {9n+tr} 0 41n 0 {41n+tr} {vdd} 49n {vdd} {49n+tr} 0
+ 81n 0 {81n+tr} {vdd} 89n {vdd} {89n+tr} 0)
Vchg chg_s 0 PWL(0 0 9n 0 {9n+tr} {ha} {9n+wa} {ha} {9n+wa+tr} 0
+ 49n 0 {49n+tr} {hb} {49n+wb} {hb} {49n+wb+tr} 0
+ 89n 0 {89n+tr} {hc} {89n+wc} {hc} {89n+wc+tr} 0)
Vclk clk_s 0 PWL(0 0 {ta} 0 {ta+tr} {vdd} {ta+8n} {vdd} {ta+8n+tr} 0 {tb} 0 {tb+tr} {vdd} {tb+8n} {vdd}
+ {tb+8n+tr} 0 {tc} 0 {tc+tr} {vdd} {tc+8n} {vdd} {tc+8n+tr} 0)
Rrst rst_s rst 50
Rchg chg_s chg 50
Rclk clk_s cmpclk 50
* cmp load: one flip-flop input and 20 um of wire
Ccmp cmp 0 5f
X1 r4 r3 r2 r1 r0 rst chg cmpclk cmp ib vdd 0 replica

* gear: trapezoidal integration rings on the switched current nodes
.option method=gear
.control
* (1) known answers: chg 2 periods, held low, 2 periods again (Vc, Vr read 10 ps before cmpclk)
tran 50p 120n
meas tran ka find v(cmp) at=38n
meas tran kb find v(cmp) at=78n
meas tran kc find v(cmp) at=118n
meas tran vca find v(x1.vc) at=26.99n
meas tran vcb find v(x1.vc) at=58.99n
meas tran vrb find v(x1.vr) at=58.99n
let vcam = vca*1000
let vcbm = vcb*1000
let vrbm = vrb*1000
echo "two_period_cmp_v = $&ka"
echo "zero_period_cmp_v = $&kb"
echo "two_period_after_zero_cmp_v = $&kc"
echo "two_period_vc_mv = $&vcam"
echo "zero_period_vc_mv = $&vcbm"
echo "zero_period_vr_mv = $&vrbm"
destroy all
* (2) offset: bisect the chg width of one cycle; Vc - Vr at the last cmp = 0 and cmp = 1 brackets the flip
let lo = @LO@
let hi = @HI@
let dlo = 1000
let dhi = 1000
let k = 0
while k < @STEPS@
  let mid = (lo+hi)/2
  alterparam wa = $&mid
  reset
  tran 50p 34n
  let tm = mid+10.99n
  meas tran qm find v(cmp) at=33n
  meas tran vcm find v(x1.vc) at=$&tm
  meas tran vrm find v(x1.vr) at=$&tm
  let dv = (vcm-vrm)*1000
  let wns = mid*1e9
  if qm > 0.9
    let hi = mid
    let dhi = dv
  else
    let lo = mid
    let dlo = dv
  end
  echo "step = $&k chg_ns = $&wns dv_mv = $&dv cmp_v = $&qm"
  let k = k+1
  destroy all
end
echo "offset_lo_mv = $&dlo"
echo "offset_hi_mv = $&dhi"
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELDS = ["two_period_cmp_v", "zero_period_cmp_v", "two_period_after_zero_cmp_v", "zero_period_vr_mv",
          "offset_lo_mv", "offset_hi_mv"]


def deck(seed, code=CODE, steps=STEPS, models=None):
    """models: the include lines of signoff's header and netlist; by hand, the kit's tt with mismatch."""
    body = BODY.replace("@SEED@", str(seed)).replace("@CODE@", str(code)).replace("@STEPS@", str(steps))
    body = body.replace("@LO@", f"{WINDOW[0]:.4g}").replace("@HI@", f"{WINDOW[1]:.4g}").split("\n")
    if models is None:
        models = [header("tt", seed=seed, mismatch=True), f".include {ROOT / 'build/netlist/replica.spice'}"]
    return "\n".join([body[0], *models, *body[1:]])


def parse(log):
    """The run's figures by name; ValueError when one is missing, repeated or not a number."""
    figures = {}
    for name in FIELDS:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: {len(found)} values in the log")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise ValueError(f"{name}: not a number: {found[0]!r}")
        figures[name] = float(found[0])
    return figures


def bit(volts, vdd=1.8):
    """cmp as a logic level; None between 20 % and 80 % of the supply."""
    return 1 if volts > 0.8 * vdd else 0 if volts < 0.2 * vdd else None


def judge(figures):
    """Per-seed result: offset (mV, None if the flip lay outside the chg window) and the known answers."""
    lo, hi = figures["offset_lo_mv"], figures["offset_hi_mv"]
    # dlo, dhi keep their 1000 mV start when the bisection never saw that side
    bracketed = abs(lo) < 500 and abs(hi) < 500
    return {
        "offset_mv": (lo + hi) / 2 if bracketed else None,
        "offset_step_mv": hi - lo if bracketed else None,
        "zero_period_cmp": bit(figures["zero_period_cmp_v"]),
        "two_period_cmp": bit(figures["two_period_cmp_v"]),
        "two_period_after_zero_cmp": bit(figures["two_period_after_zero_cmp_v"]),
        "zero_period_vr_mv": figures["zero_period_vr_mv"],
    }


def summary(results):
    """Counts over the seeds; results maps seed to judge() output or None for a failed simulation."""
    offsets = [r["offset_mv"] for r in results.values() if r and r["offset_mv"] is not None]
    failures = sum(wrong_answers(r) for r in results.values() if r)
    return {
        "offset_positive_samples": sum(value > 0 for value in offsets),
        "offset_negative_samples": sum(value < 0 for value in offsets),
        "known_answer_failures": failures,
        "simulation_failures": sum(r is None for r in results.values()),
        "offset_unbracketed": sum(r is not None and r["offset_mv"] is None for r in results.values()),
    }


def run(seed, folder, models=None):
    return judge(parse(run_deck(folder, "deck", deck(seed, models=models))))


def wrong_answers(result):
    return (result["zero_period_cmp"] != 0) + (result["two_period_cmp"] != 1) + (result["two_period_after_zero_cmp"] != 1)


def one_sample():
    """Under signoff: one mismatch sample, its seed and models in signoff's header."""
    models = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    try:
        result = run(seed, Path(os.environ["SIGNOFF_DIR"]), models)
    except (RuntimeError, ValueError) as failure:
        raise SystemExit(f"replica_known_answer: {failure}")
    if result["offset_mv"] is None:
        raise SystemExit("replica_known_answer: the comparator's flip lay outside the chg window")
    print(f"known_answers_wrong = {wrong_answers(result)}")
    print(f"offset_mv = {result['offset_mv']:.2f}")
    print(f"zero_period_vr_mv = {result['zero_period_vr_mv']:.1f}")


def main():
    cpu.report_at_exit()
    if "SIGNOFF_HEADER" in os.environ:
        one_sample()
        return
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=12, help="seeds 1..N, one mismatch sample each")
    parser.add_argument("--dir", default=str(ROOT / "build/run/replica_known_answer"))
    args = parser.parse_args()
    if not (ROOT / "build/netlist/replica.spice").exists():
        raise SystemExit("no build/netlist/replica.spice: run make build/netlist/replica.spice")

    results = {}
    for seed in range(1, args.seeds + 1):
        try:
            results[seed] = result = run(seed, Path(args.dir) / f"seed{seed}")
        except (RuntimeError, ValueError) as failure:
            results[seed] = None
            print(f"seed_{seed}_failed = 1")
            sys.stderr.write(f"seed {seed}: {failure}\n")
            continue
        offset = "nan" if result["offset_mv"] is None else f"{result['offset_mv']:.2f}"
        print(f"seed_{seed}_offset_mv = {offset}")
        print(f"seed_{seed}_zero_period_cmp = {result['zero_period_cmp']}")
        print(f"seed_{seed}_two_period_cmp = {result['two_period_cmp']}")
        print(f"seed_{seed}_two_period_after_zero_cmp = {result['two_period_after_zero_cmp']}")
        sys.stdout.flush()
    counts = summary(results)
    for name, value in counts.items():
        print(f"{name} = {value}")
    if counts["simulation_failures"] or counts["known_answer_failures"] or counts["offset_unbracketed"]:
        raise SystemExit(1)
    if not counts["offset_positive_samples"] or not counts["offset_negative_samples"]:
        raise SystemExit("the seeds gave no offset of one sign")


if __name__ == "__main__":
    main()
