import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ctle_boost  # noqa: E402

# the deck's grid: ac dec 40 1e6 1e10
FREQUENCY = np.logspace(6, 10, 161)
GAIN = 0.67
POLES = (1.0e9, 5.0e9)


def falling(code):
    """A bank whose zero falls as the code rises: 304.3 MHz at code 13 and 291.7 MHz at 14."""
    return 700e6 / (1 + code / 10)


def rising(code):
    """The same zeros in the other order: code 18 holds 304.3 MHz, code 17 291.7 MHz."""
    return falling(31 - code)


def response(zero, frequency=FREQUENCY, poles=POLES, gain=GAIN):
    s = 2j * math.pi * frequency
    value = gain * (1 + s / (2 * math.pi * zero))
    for pole in poles:
        value = value / (1 + s / (2 * math.pi * pole))
    return value


def boost_db(zero):
    """The known answer: |H(1 GHz)| over |H(0)| of the one-zero, two-pole response."""
    return 20 * math.log10(abs(response(zero, np.array([1e9]))[0]) / GAIN)


def write(folder, law=falling, drain="0.0124"):
    for code in range(32):
        values = response(law(code))
        (folder / f"ac_code_{code}").write_text(
            "".join(f" {f:.10e}  {v.real:.10e}  {v.imag:.10e} \n" for f, v in zip(FREQUENCY, values)))
    (folder / "run.log").write_text(f"ib_ua = 98.8\nslicer_drain_max_v = {drain}\nslicer_load_ff = 101.4\n")
    return folder


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.split("\n") if "=" in line)}


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/ctle_boost.py"), "--dir", str(folder)],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    done = run(write(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["code"] == 13
    assert found["zero_mhz"] == pytest.approx(falling(13) / 1e6, rel=1e-3)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    # by hand: 20 log(|1 + j 1/0.3043| / (|1 + j| |1 + j 0.2|)) = 10.72 - 3.01 - 0.17 = 7.54 dB, so a
    # factor of 2 or a swapped sign lands far outside 0.1 dB
    assert boost_db(falling(13)) == pytest.approx(7.54, abs=0.02)
    assert found["boost_db"] == pytest.approx(boost_db(falling(13)), abs=0.1)


def test_zeros_in_the_other_order(tmp_path):
    done = run(write(tmp_path, rising))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["code"] == 18
    assert found["boost_db"] == pytest.approx(boost_db(rising(18)), abs=0.1)


def test_twice_the_zero_is_read_twice_as_high(tmp_path):
    figure = ctle_boost.code_figures(FREQUENCY, response(600e6))
    assert figure["zero_hz"] == pytest.approx(600e6, rel=1e-3)
    assert figure["boost_db"] == pytest.approx(boost_db(600e6), abs=0.1)
    assert figure["boost_db"] < ctle_boost.code_figures(FREQUENCY, response(300e6))["boost_db"] - 1


def test_a_loss_reads_negative():
    # a pole where the zero should be: the gain at 1 GHz is below DC, and the sign must say so
    s = 2j * math.pi * FREQUENCY
    lossy = GAIN * (1 + s / (2 * math.pi * 3e9)) / (1 + s / (2 * math.pi * 300e6)) / (1 + s / (2 * math.pi * 5e9))
    assert ctle_boost.code_figures(FREQUENCY, lossy)["boost_db"] < -5


@pytest.mark.parametrize("zeros, code", [
    ({3: 280e6, 4: 330e6}, 3),
    ({4: 330e6, 3: 280e6}, 3),
    ({3: 330e6, 4: 280e6}, 4),
    ({4: 280e6, 3: 330e6}, 4),
    ({5: 310e6, 6: 290e6}, 5),
    ({6: 290e6, 5: 310e6}, 5),
])
def test_nearest_in_both_orders(zeros, code):
    assert ctle_boost.nearest(zeros) == code


def test_no_codes_fail():
    with pytest.raises(ValueError):
        ctle_boost.nearest({})


def test_a_missing_code_fails(tmp_path):
    (write(tmp_path) / "ac_code_17").unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert "ac_code_17" in done.stderr and "boost_db" not in done.stdout


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("e+08", "e+0x", 1),                      # not a number
    lambda text: "\n".join(line.rsplit(" ", 2)[0] for line in text.split("\n")),  # a column short
    lambda text: "",                                                     # empty
    lambda text: "\n".join(text.split("\n")[:100]),                      # ends below 1 GHz
    lambda text: "\n".join(text.split("\n")[40:]),                       # starts at 10 MHz: no DC
    lambda text: "\n".join(line if number != 60 else line.replace(line.split()[1], "nan")
                           for number, line in enumerate(text.split("\n"))),   # a value not finite
])
def test_garbled_data_fails(tmp_path, garble):
    path = write(tmp_path) / "ac_code_5"
    path.write_text(garble(path.read_text()))
    done = run(tmp_path)
    assert done.returncode != 0
    assert "code 5" in done.stderr


def test_a_failed_fit_fails(tmp_path):
    # the conjugate response has its zero in the right half plane: no CTLE, no figure
    path = write(tmp_path) / "ac_code_9"
    values = -np.conj(response(falling(9)))
    path.write_text("".join(f" {f:.10e}  {v.real:.10e}  {v.imag:.10e} \n" for f, v in zip(FREQUENCY, values)))
    done = run(tmp_path)
    assert done.returncode != 0 and "code 9" in done.stderr


@pytest.mark.parametrize("drain", ["0.85", "nan", "none"])
def test_an_unresolved_or_unread_slicer_state_fails(tmp_path, drain):
    done = run(write(tmp_path, drain=drain))
    assert done.returncode != 0 and "slicer" in done.stderr


def test_a_missing_log_fails(tmp_path):
    (write(tmp_path) / "run.log").unlink()
    assert run(tmp_path).returncode != 0


def test_no_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/ctle_boost.py")], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
