"""The rotator in the lane's clock path (whipcord/blocks.py): the sampling delay read from ck0b, the forwarded
clock's pins, pcode's sources and the lane deck's rotator lines."""

import re
from types import SimpleNamespace

import numpy as np
import pytest

from whipcord import blocks

VDD = 1.8


def clock(delay, stop=8e-9, step=1e-12):
    """A 1 GHz square wave rising at delay + k ns, 20 ps linear edges."""
    time = np.arange(0, stop, step)
    phase = (time - delay) % 1e-9
    volts = np.clip(phase / 20e-12, 0, 1) * VDD
    volts = np.where(phase > 0.5e-9, np.clip(1 - (phase - 0.5e-9) / 20e-12, 0, 1) * VDD, volts)
    return time, volts


def test_sampling_delay_known_answer_and_a_factor_of_two():
    for delay in (0.3e-9, 0.6e-9):
        time, volts = clock(delay)
        # the crossing of vdd/2 comes half an edge (10 ps) after the rise begins
        assert blocks.sampling_delay(time, volts, VDD, 4.5e-9) == pytest.approx(delay + 10e-12, abs=0.5e-12)


def test_sampling_delay_reads_rising_edges_only():
    time, volts = clock(0.3e-9)
    inverted = VDD - volts
    # the inverted clock rises where the clock falls, half a period on
    assert blocks.sampling_delay(time, inverted, VDD, 4.5e-9) == pytest.approx(0.8e-9 + 10e-12, abs=0.5e-12)


def test_sampling_delay_near_a_whole_nanosecond_is_not_split():
    # edges alternating 4 ps before and after a whole nanosecond average to the nanosecond, not to half of it
    time = np.arange(0, 8e-9, 1e-12)
    edges = [k * 1e-9 + (-4e-12 if k % 2 else 4e-12) for k in range(1, 8)]
    volts = np.zeros_like(time)
    for edge in edges:
        volts[(time >= edge) & (time < edge + 0.5e-9)] = VDD
    delay = blocks.sampling_delay(time, volts, VDD, 4.5e-9)
    assert min(delay, 1e-9 - delay) < 2e-12


def test_sampling_delay_without_edges_fails():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(SystemExit):
        blocks.sampling_delay(time, np.zeros_like(time), VDD, 4.5e-9)


def source_value(line, at):
    """The value of a clock_source B line at a time, by evaluating its expression."""
    expression = line.split(" v = ", 1)[1].replace("time", repr(at)).replace("pi", "np.pi")
    expression = expression.replace("tanh", "np.tanh").replace("sin", "np.sin")
    return eval(expression)  # noqa: S307 -- the test's own text


def test_pins_start_with_ck0_low_and_ck180_high_then_run_apart():
    lines = blocks.pin_clocks(VDD).splitlines()
    ck0 = next(line for line in lines if line.startswith("bck0s"))
    ck180 = next(line for line in lines if line.startswith("bck180s"))
    assert source_value(ck0, 0.0) == pytest.approx(0.0)
    assert source_value(ck180, 0.0) == pytest.approx(VDD)
    # from the start (0.75 ns) on they are complements; ck0 crosses vdd/2 rising at whole nanoseconds
    for at in (0.9e-9, 1.25e-9, 1.75e-9, 2.6e-9):
        assert source_value(ck0, at) + source_value(ck180, at) == pytest.approx(VDD, abs=1e-6)
    assert source_value(ck0, 2e-9) == pytest.approx(VDD / 2, abs=1e-6)
    assert source_value(ck0, 2.1e-9) > VDD / 2 > source_value(ck0, 1.9e-9)
    assert "rck0 ck0s ck0 50" in lines and "rck180 ck180s ck180 50" in lines


def test_pcode_is_zero_at_the_operating_point_and_the_code_after():
    lines = {line.split()[0]: line for line in blocks.pcode_sources(VDD, 0b1011010)}
    assert list(lines) == ["vp6", "vp5", "vp4", "vp3", "vp2", "vp1", "vp0"]
    for name, bit in zip(lines, (1, 0, 1, 1, 0, 1, 0)):
        if bit:
            points = [float(x) for x in re.search(r"pwl\((.*)\)", lines[name])[1].split()]
            assert points[:4] == [0.0, 0.0, blocks.PCODE_AT, 0.0]
            assert points[-1] == pytest.approx(VDD)
            assert blocks.PCODE_AT < blocks.clock_start(blocks.PIN_RISING)
        else:
            assert lines[name].endswith(" 0")


def test_lane_deck_carries_the_rotators_code_and_control_voltage():
    run = SimpleNamespace(vdd=VDD)
    codes = {name: 64 for name in ("p0t0", "p0t1", "p0t2", "p1t0", "p1t1", "p1t2")}
    deck = blocks.lane_deck(run, np.array([3, -1, 1, -3]), 5e-9, 15, 16, codes, {"pcode": 5, "vctrl": 1.0123},
                            "x.txt")
    assert ".ic v(xrx.xrot.vctrl)=1.0123 v(xrx.xrot.ok)=1.8 v(xrx.xrot.okl)=1.8 v(xrx.xrot.crs)=0" in deck
    # the registers' dynamic last stages at code 0 and the output latch reset, as a hold leaves them
    ic = re.search(r"(?m)^\.ic .*$", deck)[0]
    assert "v(xrx.xrot.fs3[0])=1.8" in ic and "v(xrx.xrot.fs3[8])=1.8" in ic and "v(xrx.xrot.fs3[9])" not in ic
    assert "v(xrx.xrot.gs3[4])=1.8" in ic and "v(xrx.xrot.gs3[5])" not in ic
    assert "v(xrx.xrot.lq)=0" in ic and "v(xrx.xrot.ts3)=1.8" in ic
    instance = re.search(r"(?m)^xrx .*?whipcord_rx$", deck.replace("\n+ ", " "))[0].split()
    # p6..p0 follow r4..r0 on the lane's instance, as in spice/whipcord_rx.spice
    assert instance[instance.index("r0") + 1:instance.index("r0") + 8] == ["p6", "p5", "p4", "p3", "p2", "p1", "p0"]
    assert "vp2 p2 0 pwl(" in deck and "vp0 p0 0 pwl(" in deck and "vp6 p6 0 0" in deck
    assert "rshunt=1e12" in deck
    with pytest.raises(KeyError):
        blocks.lane_deck(run, np.array([3]), 5e-9, 15, 16, codes, {"pcode": 5}, "x.txt")


def test_rotator_deck_releases_pd_to_lock_and_starts_locked_otherwise():
    lock = blocks.rotator_deck(VDD, 0)
    pd = re.search(r"(?m)^vpd pd 0 pwl\((.*)\)$", lock)[1].split()
    # pd high from the operating point, low from its release on; no .ic
    assert [float(x) for x in pd] == pytest.approx([0, VDD, blocks.ROTATOR_PD_RELEASE, VDD,
                                                    blocks.ROTATOR_PD_RELEASE + 50e-12, 0])
    assert ".ic" not in lock
    held = blocks.rotator_deck(VDD, 37, 1.0456)
    assert "vpd pd 0 0" in held
    assert ".ic v(xrot.vctrl)=1.0456 v(xrot.ok)=1.8 v(xrot.okl)=1.8 v(xrot.crs)=0" in held
    assert re.search(r"(?m)^xrot ck0 ck180 ck0r ck180r p6 p5 p4 p3 p2 p1 p0 pd vdd 0 rotator$", held)
