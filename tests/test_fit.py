import math

import numpy as np
import pytest

from whipcord.fit import fit, read

FREQUENCY = np.logspace(7, math.log10(3e9), 120)


def response(zero, poles, gain=0.65, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    value = gain * (1 + s / (2 * math.pi * zero))
    for pole in poles:
        value = value / (1 + s / (2 * math.pi * pole))
    return value


def test_known_zero_and_poles():
    result = fit(FREQUENCY, response(300e6, [1.0e9, 6.0e9]))
    assert result["zero_hz"] == pytest.approx(300e6, rel=1e-6)
    assert [abs(pole) for pole in result["poles_hz"]] == pytest.approx([1.0e9, 6.0e9], rel=1e-6)
    assert result["gain"] == pytest.approx(0.65, rel=1e-6)


def test_zero_twice_as_high_is_found_twice_as_high():
    assert fit(FREQUENCY, response(600e6, [2.0e9, 6.0e9]))["zero_hz"] == pytest.approx(600e6, rel=1e-6)


def test_poles_in_either_order_and_a_far_third_pole():
    first = fit(FREQUENCY, response(300e6, [6.0e9, 0.9e9]))
    second = fit(FREQUENCY, response(300e6, [0.9e9, 6.0e9]))
    assert first["zero_hz"] == pytest.approx(second["zero_hz"], rel=1e-9)
    # a third pole at 20 GHz, outside the model, moves the zero by +0.4 % over the 1 GHz band
    third = fit(FREQUENCY, response(300e6, [0.9e9, 6.0e9, 20e9]))
    assert third["zero_hz"] == pytest.approx(301.1e6, rel=1e-3)


def test_sign_of_the_phase_matters():
    # the conjugate response (a right-half-plane zero and poles) is not a CTLE
    with pytest.raises(ValueError):
        fit(FREQUENCY, np.conj(response(300e6, [1.0e9, 6.0e9])) * -1)


@pytest.mark.parametrize("frequency, values", [
    (FREQUENCY[:5], response(300e6, [1e9, 6e9])[:5]),
    (FREQUENCY, response(300e6, [1e9, 6e9])[:-1]),
    (FREQUENCY[::-1], response(300e6, [1e9, 6e9])),
    (FREQUENCY, np.where(FREQUENCY > 1e9, np.nan, response(300e6, [1e9, 6e9]))),
    (np.logspace(9.5, 11, 50), response(300e6, [1e9, 6e9], frequency=np.logspace(9.5, 11, 50))),
])
def test_missing_or_garbled_input_fails(frequency, values):
    with pytest.raises(ValueError):
        fit(frequency, values)


def test_reads_wrdata_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.txt"
    values = response(300e6, [1e9, 6e9])
    good.write_text("".join(f" {f:.8e}  {v.real:.8e} {v.imag:.8e} \n" for f, v in zip(FREQUENCY, values)))
    frequency, read_values = read(good)
    assert fit(frequency, read_values)["zero_hz"] == pytest.approx(300e6, rel=1e-5)
    for text in ("", "1e6 0.5\n", "1e6 0.5 x\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            read(bad)
