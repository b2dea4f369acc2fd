import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "demux_states", Path(__file__).resolve().parent.parent / "benches/demux_states.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8


def ramp(t, at, rise, low, high, width=20e-12):
    """A level moving from low to high (rise) or back, centred on at."""
    x = np.clip((t - at) / width + 0.5, 0, 1)
    return low + (high - low) * (x if rise else 1 - x)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in table) + "\n")
    return path


def clock(t, first=0.55e-9):
    """Rising half-swing crossings at first + k ns, falling half a period later."""
    phase = np.mod(t - first + 0.25e-9, 1e-9)
    return np.where(phase < 0.5e-9, VDD, 0.0) * 1.0


def test_decision_times_known_answer(tmp_path):
    t = np.arange(0, 6e-9, 1e-12)
    ck = np.zeros_like(t)
    for k in range(6):
        ck = np.maximum(ck, ramp(t, 0.55e-9 + k * 1e-9, True, 0, VDD) * (t < 1.05e-9 + k * 1e-9))
    # msb toggles 300 ps after edges 1 and 3; lsb 420 ps after edge 2 and 250 ps after edge 4
    msb = ramp(t, 1.85e-9, True, 0, VDD) * (t < 3.5e-9) + ramp(t, 3.85e-9, True, 0, VDD) * 0
    msb = np.where(t < 3.85e-9, ramp(t, 1.85e-9, True, 0, VDD), ramp(t, 3.85e-9, False, 0, VDD))
    lsb = np.where(t < 4.2e-9, ramp(t, 2.97e-9, True, 0, VDD), ramp(t, 4.80e-9, False, 0, VDD))
    waves = write(tmp_path / "w.txt", {"time": t, "v(ckb)": ck, "v(msb)": msb, "v(lsb)": lsb})
    valid, change, each = bench.decision_times(waves, start=1e-9)
    assert valid == pytest.approx(420e-12, abs=2e-12)
    assert change == pytest.approx(250e-12, abs=2e-12)
    assert each["msb"] == (pytest.approx(300e-12, abs=2e-12), pytest.approx(300e-12, abs=2e-12))
    assert each["lsb"] == (pytest.approx(420e-12, abs=2e-12), pytest.approx(250e-12, abs=2e-12))


def test_decision_times_counts_from_the_rising_edge_only(tmp_path):
    # a change 300 ps after a rising edge lies 800 ps after the falling one: the answer is 300, not 800 or -200
    t = np.arange(0, 4e-9, 1e-12)
    ck = ramp(t, 0.55e-9, True, 0, VDD) * (t < 1.05e-9) + ramp(t, 1.55e-9, True, 0, VDD) * (t < 2.05e-9) \
        + ramp(t, 2.55e-9, True, 0, VDD) * (t < 3.05e-9)
    msb = ramp(t, 1.85e-9, True, 0, VDD)
    lsb = ramp(t, 2.95e-9, True, 0, VDD)
    waves = write(tmp_path / "w.txt", {"time": t, "v(ckb)": ck, "v(msb)": msb, "v(lsb)": lsb})
    valid, change, _ = bench.decision_times(waves, start=1e-9)
    assert valid == pytest.approx(400e-12, abs=2e-12) and change == pytest.approx(300e-12, abs=2e-12)


def test_decision_times_rejects_missing_or_garbled_input(tmp_path):
    t = np.arange(0, 4e-9, 1e-12)
    ck = ramp(t, 1.55e-9, True, 0, VDD) * (t < 2.05e-9)
    flat = np.zeros_like(t)
    with pytest.raises(SystemExit):   # no lsb column
        bench.decision_times(write(tmp_path / "a.txt", {"time": t, "v(ckb)": ck, "v(msb)": flat}), start=1e-9)
    with pytest.raises(SystemExit):   # outputs never change
        bench.decision_times(write(tmp_path / "b.txt", {"time": t, "v(ckb)": ck, "v(msb)": flat, "v(lsb)": flat}),
                             start=1e-9)
    garbled = tmp_path / "c.txt"
    garbled.write_text("time v(ckb) v(msb) v(lsb)\n0 0 0\n")
    with pytest.raises((SystemExit, ValueError)):
        bench.decision_times(garbled, start=1e-9)


def test_clock_charge_known_answer_and_sign(tmp_path):
    # 100 fF charged to 1.8 V on each rising edge, discharged on each falling one
    t = np.arange(0, 4e-9, 1e-12)
    ck = np.zeros_like(t)
    current = np.zeros_like(t)
    for edge in (0.55e-9, 1.55e-9, 2.55e-9, 3.55e-9):
        ck = np.maximum(ck, ramp(t, edge, True, 0, VDD, 40e-12) * (t < edge + 0.5e-9))
        current += np.where(np.abs(t - edge) < 20e-12, 100e-15 * VDD / 40e-12, 0.0)
        current -= np.where(np.abs(t - edge - 0.5e-9) < 20e-12, 100e-15 * VDD / 40e-12, 0.0)
    waves = write(tmp_path / "w.txt", {"time": t, "v(ckb)": ck, "i(vam)": current})
    charge = bench.clock_charge(waves, start=1e-9)
    assert charge / VDD == pytest.approx(100e-15, rel=0.03)
    # the falling edges, half a period away, do not enter
    assert charge > 0
    with pytest.raises(SystemExit):
        bench.clock_charge(write(tmp_path / "x.txt", {"time": t, "v(ckb)": ck}), start=1e-9)


def test_slacks_known_answer_and_order(tmp_path):
    # one flop: clk rises at 1.5, 2.5, 3.5 ns; d changes 200 ps before 2.5 and 300 ps after 3.5
    t = np.arange(0, 6e-9, 1e-12)
    clk = np.zeros_like(t)
    for edge in (1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9):
        clk = np.maximum(clk, ramp(t, edge, True, 0, VDD) * (t < edge + 0.5e-9))
    d = np.where(t < 3.0e-9, ramp(t, 2.3e-9, True, 0, VDD), ramp(t, 3.8e-9, False, 0, VDD))
    waves = write(tmp_path / "w.txt", {"time": t, "v(xdut.dd)": d, "v(xdut.cc)": clk})
    netlist = tmp_path / "n.spice"
    netlist.write_text("Xf dd cc qq vdd vss tspc_dff\n")
    worst = bench.slacks(waves, netlist, start=1e-9)
    assert worst["setup"][0] == pytest.approx(200e-12, abs=2e-12)
    assert worst["hold"][0] == pytest.approx(300e-12, abs=2e-12)
    assert worst["setup"][1] == "Xf"
