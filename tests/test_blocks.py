"""whipcord/blocks.py and the ngspice runner: figures and CPU accounting. The block runs' measurements (replica
fit, static transfer, pulses, threshold bracket, kickback, aperture, bias checks) are tested in test_model.py and
test_lane.py."""

import math
import re

import numpy as np
import pytest

from whipcord import blocks, ngspice
from whipcord.model import ReplicaParams


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def replica():
    return ReplicaParams(vc_per_period=[0.9 * 30 / (30 + code) for code in range(32)], vr=0.9 * 30 / 45.4, offset_v=0.0)


def test_replica_figures_print_the_offset_bracket(capsys):
    blocks.replica_figures(replica(), 0.001, (-0.0437, 0.0351))
    found = figures(capsys.readouterr().out)
    assert found["replica_offset_mv"] == 0.0
    # the ends in mV, each on its own side: a swapped or unscaled end would show
    assert found["replica_offset_low_mv"] == -43.70 and found["replica_offset_high_mv"] == 35.10
    assert found["replica_offset_open_ends"] == 0


@pytest.mark.parametrize("bounds, shown, open_ends", [((-math.inf, 0.012), "replica_offset_high_mv", 1),
                                                       ((0.004, math.inf), "replica_offset_low_mv", 1),
                                                       ((-math.inf, math.inf), None, 2)])
def test_an_open_end_is_counted_not_printed(capsys, bounds, shown, open_ends):
    blocks.replica_figures(replica(), 0.001, bounds)
    found = figures(capsys.readouterr().out)
    ends = {name for name in found if name in ("replica_offset_low_mv", "replica_offset_high_mv")}
    assert ends == ({shown} if shown else set()) and found["replica_offset_open_ends"] == open_ends


def test_an_empty_bracket_fails():
    with pytest.raises(ValueError):
        blocks.replica_figures(replica(), 0.001, (0.01, -0.01))


DECK = "* cpu\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 2n 200u\nprint v(b)[10]\n.endc\n.end\n"


def test_run_deck_records_each_runs_cpu(tmp_path):
    before = len(ngspice.CPU)
    ngspice.run_deck(tmp_path, "first", DECK)
    ngspice.run_deck(tmp_path, "second", DECK.replace("200u", "20u"))
    (folder, name, long), (_, second, short) = ngspice.CPU[before:before + 2]
    assert folder == str(tmp_path) and (name, second) == ("first", "second")
    # ten times the simulated span costs more CPU: the two are not swapped or shared
    assert 0 < short < long < 60
    assert (tmp_path / "first.log").read_text().rstrip().endswith(f"(wait4): {long:.2f}")
    assert not list(tmp_path.glob("*.stdout")) and not list(tmp_path.glob("*.stderr"))


def test_run_deck_still_fails_a_broken_deck(tmp_path):
    before = len(ngspice.CPU)
    with pytest.raises(RuntimeError):
        ngspice.run_deck(tmp_path, "broken", "* broken\nq1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert len(ngspice.CPU) == before + 1  # its time is still counted


# THE PULSE RUN'S SESSION, WITH THE COUPLING'S AC RUN AT ITS END

class FakeRun:
    """A run whose simulate() keeps the deck and writes what ngspice would: each pulse code's wrdata file (a
    known pulse scaled by the code) and the ac run's coupling.txt of a known high-pass."""

    def __init__(self, folder, ibctle=0.75, tau=10e-6, gain=0.085):
        self.folder, self.vdd, self.ibctle, self.tau, self.gain = folder, 1.8, ibctle, tau, gain
        self.bodies = []

    def simulate(self, name, body, levels=True):
        from whipcord.coupling import high_pass
        self.bodies.append((name, body))
        time = np.arange(0.0, blocks.PULSE_LAUNCH + blocks.PULSE_LENGTH + 1e-12, blocks.STEP)
        for code in [int(word) for word in re.findall(r"(?m)^wrdata pulse(\d+)\.txt", body)]:
            # a triangle 1 mV per code high, 200 ps after the launch
            volts = 1e-3 * code * np.clip(1 - np.abs(time - blocks.PULSE_LAUNCH - 200e-12) / 100e-12, 0, None)
            ibctle = np.full_like(time, self.ibctle)
            np.savetxt(self.folder / f"pulse{code}.txt", np.column_stack([time, volts, time, ibctle]))
        if "wrdata coupling.txt" not in body:
            return ""
        freq = np.logspace(1, 8, 141)
        h = high_pass(freq, self.tau, self.gain)
        np.savetxt(self.folder / "coupling.txt", np.column_stack([freq, h.real, freq, h.imag]))
        return f"v(ibctle) = {self.ibctle:.6e}\n"

    def table(self, name, columns):
        data = np.loadtxt(self.folder / name, ndmin=2)
        return data[:, 0], data[:, 1::2]


def control(body):
    return body.split(".control\n")[1].split(".endc")[0].splitlines()


def test_the_pulse_session_ends_with_the_ac_run_at_the_balance_code(tmp_path):
    run = FakeRun(tmp_path)
    grid, pulses, held = blocks.pulse_run(run, [15, 14], {"ibctle": 0.75}, ac_code=15)
    (name, body), = run.bodies
    lines = control(body)
    # the deck's own code first, without a reset; the ac code last, so that the ac run needs no reset
    assert name == "pulse" and ".param ccode = 14" in body
    assert lines[0].startswith("tran ") and lines.count("reset") == 1
    assert lines.index("alterparam ccode = 15") < lines.index("wrdata pulse15.txt v(outp)-v(outn) v(ibctle)") < lines.index("op")
    assert lines[-1] == "wrdata coupling.txt real(h) imag(h)" and any(line.startswith("ac dec") for line in lines)
    # the ac input in series with the transient source, at one level unit
    assert "vtxac txsp txsq dc 0 ac" in body and "btxp txsq 0 v = pwl(" in body
    # each pulse its own: the peak in mV is the code, 200 ps after the launch
    assert {code: round(1e3 * pulse.max(), 6) for code, pulse in pulses.items()} == {14: 14.0, 15: 15.0}
    assert grid[np.argmax(pulses[14])] == pytest.approx(200e-12)
    assert held.tau_s == pytest.approx(10e-6, rel=1e-6) and held.gain_v == pytest.approx(0.085, rel=1e-6)


def test_an_ac_code_apart_from_the_pulses_gets_its_own_reset(tmp_path):
    run = FakeRun(tmp_path, tau=20e-6)
    _, pulses, held = blocks.pulse_run(run, [12, 16], {"ibctle": 0.75}, ac_code=14)
    lines = control(run.bodies[0][1])
    assert sorted(pulses) == [12, 16] and lines.count("reset") == 2
    assert lines.index("alterparam ccode = 14") > lines.index("wrdata pulse16.txt v(outp)-v(outn) v(ibctle)")
    assert held.tau_s == pytest.approx(20e-6, rel=1e-6)
    run = FakeRun(tmp_path)
    _, _, held = blocks.pulse_run(run, [12, 16], {"ibctle": 0.75})
    assert held is None and "coupling.txt" not in run.bodies[-1][1]


def test_an_unstarted_bias_in_the_ac_run_fails(tmp_path):
    run = FakeRun(tmp_path, ibctle=0.3)
    with pytest.raises(SystemExit):
        blocks.pulse_run(run, [15], {"ibctle": 0.75}, ac_code=15)


# THE SLICER RUN'S SCHEDULE

def test_the_servo_schedule_is_in_order_and_its_steps_shrink():
    servo = blocks.Servo()
    spans = []
    for position in servo.ORDER:
        spans += [servo.servo[position], *servo.holds[position]]
        if position == 1:
            spans.append(servo.aperture)
    assert all(end > start for start, end in spans)
    assert all(after[0] >= before[1] - 1e-15 for before, after in zip(spans, spans[1:]))
    assert servo.stop == pytest.approx(spans[-1][1] + 0.9e-9)
    # one aperture step a nanosecond, alternately falling and rising across the middle threshold
    edges = np.array(servo.edge_times())
    assert len(edges) == len(blocks.Servo.APERTURE) and np.allclose(np.diff(edges), 1e-9 + np.diff(blocks.Servo.APERTURE))
    assert servo.aperture[0] < edges[0] and edges[-1] < servo.aperture[1]
    # the outer positions' last step within 2 mV of a first step of FIRST_STEP
    for position in (0, 2):
        assert blocks.Servo.FIRST_STEP * blocks.Servo.RATIO ** (blocks.Servo.CYCLES[position] - 1) < 2e-3


@pytest.mark.parametrize("clock_to_sample, aperture", [(69e-12, 27e-12), (102e-12, 27e-12), (69e-12, 71e-12),
                                                       (102e-12, 71e-12)])
def test_the_aperture_steps_bracket_the_release_runs_apertures(clock_to_sample, aperture):
    # where each step crosses, measured from the slicer's clock, with the clock buffer's delay unknown
    offsets = np.array(blocks.Servo.APERTURE) + blocks.Servo.CLOCK_GUESS - clock_to_sample
    before = offsets < aperture
    found, width = blocks.aperture(offsets, before)
    assert abs(found - aperture) <= width / 2 and width == pytest.approx(30e-12)
