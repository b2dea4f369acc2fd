import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("ctlecal", Path(__file__).resolve().parent.parent / "benches/ctlecal.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
STEP = 0.1e-9


def record(frames, path):
    """A run's record as ngspice's wrdata writes it: frames of (rcode, chg periods, vc, vr, cmp) laid out as
    rtl/cal.sv does: chg from clock 5, cmpclk clocks 8 to 10, vc and vr settled after chg."""
    time = np.arange(0, len(frames) * bench.FRAME, STEP)
    columns = {name: np.zeros_like(time) for name in bench.RECORD}
    for index, (rcode, periods, vc, vr, cmp) in enumerate(frames):
        start = index * bench.FRAME
        inside = (time >= start) & (time < start + bench.FRAME)
        clock = (time - start) / bench.CLOCK
        columns["chg"][inside & (clock >= 5) & (clock < 5 + periods)] = VDD
        columns["cmpclk"][inside & (clock >= 8) & (clock < 11)] = VDD
        columns["vc"][inside & (clock >= 6)] = vc
        columns["vr"][inside] = vr
        columns["cmp"][inside & (clock >= 8.5)] = VDD * cmp
        for bit in range(5):
            columns[f"r{bit}"][inside] = VDD * ((rcode >> bit) & 1)
    header = " ".join(["time"] + [bench.probe(name) for name in bench.RECORD])
    rows = np.column_stack([time] + [columns[name] for name in bench.RECORD])
    np.savetxt(path, rows, header=header, comments=" ", fmt="%.8e")
    return path


FRAMES = [(16, 0, 0.0, 0.43, 0), (16, 2, 0.84, 0.43, 1), (16, 1, 0.42, 0.43, 0), (15, 1, 0.44, 0.43, 1),
          (14, 1, 0.455, 0.43, 1)]


def test_decisions_read_each_frame(tmp_path):
    result = bench.decisions(record(FRAMES, tmp_path / "record"), VDD)
    assert [(rcode, periods, cmp) for rcode, periods, vc, vr, cmp in result] == [
        (rcode, periods, cmp) for rcode, periods, vc, vr, cmp in FRAMES]
    assert [vc for _, _, vc, _, _ in result] == pytest.approx([vc for _, _, vc, _, _ in FRAMES], abs=1e-9)


def test_decisions_refuse_a_garbled_record(tmp_path):
    path = record(FRAMES, tmp_path / "record")
    lines = path.read_text().splitlines()
    (tmp_path / "names").write_text("\n".join([lines[0].replace("v(cmp)", "v(chg)", 1)] + lines[1:]))
    (tmp_path / "short").write_text("\n".join(lines[:10]))
    (tmp_path / "text").write_text("\n".join(lines[:200] + ["1e-9 x y"] + lines[200:]))
    for name in ("names", "short", "text", "missing"):
        with pytest.raises(SystemExit):
            bench.decisions(tmp_path / name, VDD)


def test_balance_interpolates_one_over_vc():
    # Vc = Q / (C0 + code): balance where Q / (C0 + f) = Vr
    charge, c0, vr = 12.0, 13.0, 0.43
    expected = charge / vr - c0
    decisions = [(code, charge / (c0 + code), vr, int(charge / (c0 + code) > vr)) for code in (15, 16, 15, 16)]
    for order in (decisions, decisions[::-1]):
        fraction, low, vc, measured_vr = bench.balance(order)
        assert fraction == pytest.approx(expected, abs=1e-9)
        assert (low, measured_vr) == (15, pytest.approx(vr))
        assert vc == pytest.approx(charge / (c0 + 15))


def test_balance_needs_adjacent_codes():
    with pytest.raises(SystemExit):
        bench.balance([(15, 0.44, 0.43, 1), (17, 0.42, 0.43, 0)])


def test_logic_levels():
    assert bench.code(bench.bits([1.79, 0.01, 1.7, 0.0, 1.8], VDD)) == 0b10101
    with pytest.raises(SystemExit):
        bench.bits([0.9], VDD)


def startup_record(path, ok_at, frames=FRAMES):
    """A start-up run's record: FRAMES as above, with bias ok rising at ok_at."""
    record(frames, path)
    lines = path.read_text().splitlines()
    index = 1 + bench.RECORD.index("ok")
    rows = []
    for line in lines[1:]:
        words = line.split()
        words[index] = f"{VDD if float(words[0]) >= ok_at else 0.0:.8e}"
        rows.append(" ".join(words))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    return path


def test_start_figures_count_charges_before_ok(tmp_path):
    # chg rises at clock 5 of every frame that has a charge period: frames 1..4 (frame 0 holds none)
    first = 1 * bench.FRAME + 5 * bench.CLOCK
    ok_rise, first_chg, early = bench.start_figures(startup_record(tmp_path / "late", 0.5e-9), VDD)
    assert ok_rise == pytest.approx(0.5e-9, abs=STEP)
    assert first_chg == pytest.approx(first, abs=STEP)
    assert early == 0
    # ok after the second and third charge periods began: two decisions began early
    ok_at = 3 * bench.FRAME + 2 * bench.CLOCK
    ok_rise, first_chg, early = bench.start_figures(startup_record(tmp_path / "early", ok_at), VDD)
    assert (early, ok_rise) == (2, pytest.approx(ok_at, abs=STEP))


def test_start_figures_refuse_a_run_without_ok(tmp_path):
    path = startup_record(tmp_path / "never", 1.0)
    with pytest.raises(SystemExit):
        bench.start_figures(path, VDD)
    lines = path.read_text().splitlines()
    (tmp_path / "names").write_text("\n".join([lines[0].replace("v(ok)", "v(cmp)", 1)] + lines[1:]))
    for name in ("names", "missing"):
        with pytest.raises(SystemExit):
            bench.start_figures(tmp_path / name, VDD)


def test_first_code_shift_compares_vc_at_the_first_shared_code():
    normal = [(16, 0.400, 0.41, 0), (16, 0.400, 0.41, 0), (8, 0.52, 0.41, 1), (12, 0.46, 0.41, 1)]
    lower = [(16, 0.396, 0.41, 0), (8, 0.515, 0.41, 1), (11, 0.47, 0.41, 1)]
    assert bench.first_code_shift(normal, lower) == pytest.approx(-1.0)
    assert bench.first_code_shift(lower, normal) == pytest.approx(100 * (0.400 / 0.396 - 1))
    with pytest.raises(SystemExit):
        bench.first_code_shift(normal, [(20, 0.3, 0.41, 0)])


def test_the_rst_delay_goes_into_the_deck_only_when_asked():
    plain = bench.calibration_deck(VDD)
    late = bench.calibration_deck(VDD, rst_skew_ns=0.2, record="record_rst_late")
    assert "late" not in plain and "wrdata record " in plain
    assert "rise_delay=0.2n fall_delay=0.2n" in late and "wrdata record_rst_late " in late
    # rst alone goes through the buffer, as the last of the bridged outputs
    bridged = next(line for line in late.splitlines() if line.startswith("adac "))
    assert bridged.split("]")[0].split()[-1] == "drstlate" and bridged.count("late") == 1


def test_a_negative_skew_delays_every_output_but_rst():
    early = bench.calibration_deck(VDD, rst_skew_ns=-1.0, record="record_rst_early")
    assert "rise_delay=1n fall_delay=1n" in early and "wrdata record_rst_early " in early
    bridged = next(line for line in early.splitlines() if line.startswith("adac ")).split("]")[0].split()[1:]
    bridged[0] = bridged[0].lstrip("[")
    assert len(bridged) == len(bench.OUTPUTS) and bridged[-1] == "drst"
    assert bridged[:-1] == [f"d{name}late" for name in bench.OUTPUTS[:-1]]
    # one buffer for each delayed output, none for rst
    buffers = [line.split()[1] for line in early.splitlines() if line.endswith(" skew_delay")]
    assert buffers == [f"d{name}" for name in bench.OUTPUTS[:-1]]


def test_the_recent_balance_widens_past_a_held_window():
    search = [(16, 0.40, 0.43, 0), (8, 0.55, 0.43, 1), (12, 0.47, 0.43, 1), (14, 0.45, 0.43, 1)]
    track = [(15, 0.436, 0.43, 1), (16, 0.424, 0.43, 0)] * 4 + [(16, 0.424, 0.43, 0)] * 8
    # the last 8 decisions sit at code 16; the last 16 hold the pair 15, 16
    fraction, low, _, _ = bench.recent_balance(search + track)
    assert low == 15 and 15 < fraction < 16
    assert bench.recent_balance(search + track) == bench.balance(track[-16:])
    # with the pair in the last 8 the window stays at 8
    assert bench.recent_balance(track[:8]) == bench.balance(track[:8])
    with pytest.raises(SystemExit):
        bench.recent_balance([(18, 0.41, 0.43, 0)] * 20)


def test_every_rising_clock_edge_ends_a_step_within_the_logic_delay():
    deck = bench.calibration_deck(VDD)
    lines = deck.splitlines()
    source = next(line for line in lines if line.startswith("vedges "))
    # pwl(0 0 T1 0 T2 1) r=T1: corners at T1 and T2, repeated from T1 with period T2 - T1
    values = [float(word.rstrip("n").rstrip("p")) * (1e-12 if word.endswith("p") else 1e-9 if word.endswith("n") else 1)
              for word in source.split("pwl(")[1].split(")")[0].split()]
    repeat = source.split("r=")[1]
    assert float(repeat) == pytest.approx(bench.EDGE_BREAK)
    corners = values[0::2]
    assert corners[1] == pytest.approx(bench.EDGE_BREAK) and corners[2] - corners[1] == pytest.approx(bench.CLOCK)
    # the clock rises at whole periods (d_osc at 180 degrees) and the logic's outputs follow by d_cosim's delay
    assert "init_phase=180" in next(line for line in lines if line.startswith(".model clock "))
    delay = float(next(line for line in lines if line.startswith(".model logic ")).split("delay=")[1].rstrip("p")) * 1e-12
    assert 0 < bench.EDGE_BREAK < delay
    # the step bound is printed into the tran line in ns
    step = next(line for line in lines if line.startswith("tran "))
    assert step.split()[1] == f"{bench.STEP_MAX * 1e9:g}n"
    assert bench.calibration_deck(VDD, step_max=0.2e-9).count("tran 0.2n ") == 1
