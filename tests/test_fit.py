# ----------------------------------------------------------------------------
# test_fit.py            DDA model fit against known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from eladda.fit import FitError, capacitance_slope, f3db, open_loop, slew, static, swing


# ============================================================================
# Open-loop gain and pole
# ============================================================================

FREQUENCY = np.logspace(0, 7, 141)


def single_pole(a0, pole):
    return a0 / (1 + 1j * FREQUENCY / pole)


def test_open_loop_known_answer():
    a0, pole = open_loop(FREQUENCY, single_pole(2000, 400))
    assert a0 == pytest.approx(2000, rel=1e-4)
    assert pole == pytest.approx(400, rel=1e-3)


def test_open_loop_second_pole_matched_at_band():
    gain = single_pole(1300, 250) / (1 + 1j * FREQUENCY / 2e6)
    a0, pole = open_loop(FREQUENCY, gain)
    band = np.abs(np.interp(10e3, FREQUENCY, np.abs(gain)))
    assert a0 / np.sqrt(1 + (10e3 / pole) ** 2) == pytest.approx(band, rel=1e-3)


def test_open_loop_inverted():
    with pytest.raises(FitError, match="inverted"):
        open_loop(FREQUENCY, -single_pole(2000, 400))


def test_open_loop_flat():
    with pytest.raises(FitError, match="no pole"):
        open_loop(FREQUENCY, np.full(FREQUENCY.size, 10 + 0j))


def test_open_loop_garbled():
    gain = single_pole(2000, 400)
    gain[5] = np.nan
    with pytest.raises(FitError, match="not finite"):
        open_loop(FREQUENCY, gain)
    with pytest.raises(FitError, match="differ in length"):
        open_loop(FREQUENCY[:-1], single_pole(2000, 400))
    with pytest.raises(FitError, match="does not increase"):
        open_loop(FREQUENCY[::-1], single_pole(2000, 400))
    with pytest.raises(FitError, match="at least 3"):
        open_loop([], [])


# ============================================================================
# Static transfer
# ============================================================================

OUTPUT = np.linspace(-0.5, 0.5, 201)


def pin_error(a0, vos, k3, k2=0.0):
    return (OUTPUT + k2 * OUTPUT ** 2 + k3 * OUTPUT ** 3) / a0 - vos


def test_static_known_answer():
    terms = static(OUTPUT, pin_error(2000, 0.6e-3, 0.45, k2=0.01))
    assert terms["a0"] == pytest.approx(2000, rel=1e-6)
    assert terms["vos"] == pytest.approx(0.6e-3, rel=1e-6)
    assert terms["k3"] == pytest.approx(0.45, rel=1e-6)
    assert terms["k2"] == pytest.approx(0.01, rel=1e-6)
    assert terms["residual"] < 1e-12


def test_static_signs():
    terms = static(OUTPUT, pin_error(800, -1.3e-3, -0.9))
    assert terms["vos"] == pytest.approx(-1.3e-3, rel=1e-6)
    assert terms["k3"] == pytest.approx(-0.9, rel=1e-6)


def test_static_positive_feedback():
    with pytest.raises(FitError, match="not negative"):
        static(OUTPUT, -pin_error(2000, 0, 0.45))


def test_static_one_sided():
    with pytest.raises(FitError, match="one side"):
        static(OUTPUT[OUTPUT > 0], pin_error(2000, 0, 0.45)[OUTPUT > 0])


def test_static_garbled():
    with pytest.raises(FitError, match="not numeric"):
        static(["a"] * 20, OUTPUT[:20])
    with pytest.raises(FitError, match="differ in length"):
        static(OUTPUT, OUTPUT[:-3])


# ============================================================================
# Swing, slew and response
# ============================================================================

def test_swing_known_answer():
    drive = np.linspace(-0.1, 0.1, 401)
    output = 0.6 - 0.55 * np.tanh(-10 * drive / 0.55)
    low, high = swing(drive, output)

    # gain of a tanh falls to half where tanh(x) = 1/sqrt(2)
    assert high == pytest.approx(0.6 + 0.55 / np.sqrt(2), abs=3e-3)
    assert low == pytest.approx(0.6 - 0.55 / np.sqrt(2), abs=3e-3)


def test_swing_not_reached():
    drive = np.linspace(-0.01, 0.01, 41)
    with pytest.raises(FitError, match="does not reach"):
        swing(drive, 0.6 - 10 * drive)


def test_capacitance_slope_known_answer():
    voltage = np.array([0.57, 0.60, 0.63])
    assert capacitance_slope(voltage, 39e-12 * (1 + 0.6 * (voltage - 0.6))) == pytest.approx(0.6, rel=1e-6)
    assert capacitance_slope(voltage, 39e-12 * (1 - 0.6 * (voltage - 0.6))) == pytest.approx(-0.6, rel=1e-6)


def test_capacitance_slope_refused():
    with pytest.raises(FitError, match="moves by"):
        capacitance_slope([0.6, 0.6, 0.6], [1e-12, 2e-12, 3e-12])
    with pytest.raises(FitError, match="not positive"):
        capacitance_slope([0.57, 0.6, 0.63], [1e-12, -1e-12, 1e-12])


def test_slew_known_answer():
    time = np.linspace(0, 10e-6, 2001)
    output = np.clip(0.1 + 1e6 * (time - 2e-6), 0.1, 1.1)
    assert slew(time, output, 1e-6, 9e-6) == pytest.approx(1e6, rel=1e-3)
    assert slew(time, 1.2 - output, 1e-6, 9e-6) == pytest.approx(1e6, rel=1e-3)


def test_slew_no_step():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(FitError, match="moves by"):
        slew(time, np.full(time.size, 0.6), 1e-6, 9e-6)
    with pytest.raises(FitError, match="outside the run"):
        slew(time, time, 1e-6, 20e-6)


def test_f3db_butterworth():
    s = 1j * FREQUENCY / 10e3
    response = -10 / (s ** 2 + np.sqrt(2) * s + 1)
    assert f3db(FREQUENCY, response) == pytest.approx(10e3, rel=2e-3)


def test_f3db_never_falls():
    with pytest.raises(FitError, match="does not fall"):
        f3db(FREQUENCY, np.ones(FREQUENCY.size))
