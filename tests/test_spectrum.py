# ----------------------------------------------------------------------------
# test_spectrum.py       Harmonic levels and THD of known tones
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from eladda.spectrum import (SpectrumError, fundamental_phase_deg,
                             fundamental_pp, harmonic_levels, hd_dbc, thd_dbc)


FREQ      = 1000.0
PERIOD    = 1.0 / FREQ
STOP      = 5 * PERIOD
AMPLITUDE = 0.3
LEVELS    = {2: -60.0, 3: -70.0}
THD       = 10 * np.log10(10 ** (-60 / 10) + 10 ** (-70 / 10))
TOLERANCE = 0.05              # dB, a factor of 2 in amplitude is 6 dB


# ----------------------------------------------------------------------------
# Tones and grids
# ----------------------------------------------------------------------------

def tone(time, levels=LEVELS, offset=0.0, sign=1.0):
    angle = 2 * np.pi * FREQ * time
    signal = AMPLITUDE * np.sin(angle)
    for order, level in levels.items():
        signal += AMPLITUDE * 10 ** (level / 20) * np.sin(order * angle
                                                          + 0.4 * order)
    return offset + sign * signal


def uniform_time(step=1e-6):
    return np.linspace(0.0, STOP, round(STOP / step) + 1)


def ngspice_time(largest=5e-6, seed=7):
    # Doubling steps from a short start, then random steps below the
    # largest, as a transient with a step limit gives them
    steps = list(1e-7 * 2.0 ** np.arange(6))
    generator = np.random.default_rng(seed)
    steps += list(largest * generator.uniform(0.2, 1.0, size=4000))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < STOP - 0.1 * largest]
    return np.append(time, STOP)


def levels_of(time, signal, **options):
    return harmonic_levels(time, signal, FREQ, **options)


# ----------------------------------------------------------------------------
# Known harmonic content
# ----------------------------------------------------------------------------

def test_thd_of_known_tone():
    phasors = levels_of(uniform_time(), tone(uniform_time()))

    assert THD == pytest.approx(-59.586, abs=0.001)
    assert abs(thd_dbc(phasors) - THD) < TOLERANCE
    assert abs(hd_dbc(phasors, 2) - (-60.0)) < TOLERANCE
    assert abs(hd_dbc(phasors, 3) - (-70.0)) < TOLERANCE
    assert fundamental_pp(phasors) == pytest.approx(2 * AMPLITUDE, rel=1e-6)
    assert len(phasors) == 11


@pytest.mark.parametrize("order", range(2, 11))
def test_harmonic_lands_in_its_order(order):
    time = uniform_time()
    phasors = levels_of(time, tone(time, levels={order: -50.0}))

    assert abs(hd_dbc(phasors, order) - (-50.0)) < TOLERANCE
    assert abs(thd_dbc(phasors) - (-50.0)) < TOLERANCE
    for other in set(range(2, 11)) - {order}:
        assert hd_dbc(phasors, other) < -150.0


def test_dc_offset_leaves_thd():
    time = uniform_time()
    plain = levels_of(time, tone(time))
    shifted = levels_of(time, tone(time, offset=0.6))

    assert abs(thd_dbc(shifted) - thd_dbc(plain)) < 1e-6
    assert shifted[0].real == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("grid", ["uniform", "ngspice"])
def test_pure_tone(grid):
    time = uniform_time() if grid == "uniform" else ngspice_time()
    phasors = levels_of(time, tone(time, levels={}))

    assert thd_dbc(phasors) < -120.0
    assert fundamental_pp(phasors) == pytest.approx(2 * AMPLITUDE, rel=1e-6)


def test_nonuniform_grid_matches_uniform():
    time = ngspice_time()
    assert np.ptp(np.diff(time)) > 1e-6
    uniform = levels_of(uniform_time(), tone(uniform_time()))
    spline = levels_of(time, tone(time))

    assert abs(thd_dbc(spline) - thd_dbc(uniform)) < 0.1
    assert abs(hd_dbc(spline, 2) - hd_dbc(uniform, 2)) < 0.1
    assert abs(hd_dbc(spline, 3) - hd_dbc(uniform, 3)) < 0.1
    assert abs(thd_dbc(spline) - THD) < TOLERANCE


def test_uniform_grid_off_the_cycles():
    # 3 us does not divide the period, so the spline path is taken
    time = np.arange(0.0, STOP, 3e-6)
    phasors = levels_of(time, tone(time))

    assert abs(thd_dbc(phasors) - THD) < TOLERANCE


def test_only_the_last_cycles_count():
    time = uniform_time()
    signal = tone(time)
    signal[time < PERIOD] += 0.2 * np.exp(-time[time < PERIOD] / 2e-4)

    assert abs(thd_dbc(levels_of(time, signal, cycles=4)) - THD) < 1e-6
    assert thd_dbc(levels_of(time, signal, cycles=5)) > THD + 10


# ----------------------------------------------------------------------------
# Sign and order
# ----------------------------------------------------------------------------

def test_phase_reference():
    time = uniform_time()
    sine = levels_of(time, np.sin(2 * np.pi * FREQ * time))
    cosine = levels_of(time, np.cos(2 * np.pi * FREQ * time))

    assert fundamental_phase_deg(sine) == pytest.approx(-90.0, abs=1e-6)
    assert fundamental_phase_deg(cosine) == pytest.approx(0.0, abs=1e-6)


def test_inverted_tone_keeps_thd():
    time = ngspice_time()
    upright = levels_of(time, tone(time))
    inverted = levels_of(time, tone(time, sign=-1.0))

    assert abs(thd_dbc(inverted) - thd_dbc(upright)) < 1e-6
    turn = fundamental_phase_deg(inverted) - fundamental_phase_deg(upright)
    assert abs(turn) == pytest.approx(180.0, abs=1e-6)


def test_swapped_signal_and_ref():
    time = ngspice_time()
    out = tone(time, offset=0.6)
    ref = 0.6 + 1e-3 * np.sin(2 * np.pi * 7 * FREQ * time)
    forward = levels_of(time, out - ref)
    backward = levels_of(time, ref - out)

    assert abs(thd_dbc(backward) - thd_dbc(forward)) < 1e-6
    assert fundamental_pp(backward) == pytest.approx(fundamental_pp(forward))
    turn = fundamental_phase_deg(backward) - fundamental_phase_deg(forward)
    assert abs(turn) == pytest.approx(180.0, abs=1e-6)
    assert hd_dbc(forward, 7) == pytest.approx(20 * np.log10(1e-3 / 0.3),
                                               abs=TOLERANCE)


# ----------------------------------------------------------------------------
# Records that cannot be measured
# ----------------------------------------------------------------------------

def test_short_record():
    time = uniform_time()
    time = time[time <= 3.5 * PERIOD]

    with pytest.raises(SpectrumError, match="cycles"):
        levels_of(time, tone(time), cycles=4)


@pytest.mark.parametrize("fault", ["swap", "repeat"])
def test_time_must_increase(fault):
    time = uniform_time()
    if fault == "swap":
        time[2000], time[2001] = time[2001], time[2000]
    else:
        time[2001] = time[2000]

    with pytest.raises(SpectrumError, match="does not increase"):
        levels_of(time, tone(time))


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_signal_must_be_finite(value):
    time = uniform_time()
    signal = tone(time)
    signal[100] = value

    with pytest.raises(SpectrumError, match="point 100"):
        levels_of(time, signal)


def test_coarse_time_step():
    time = uniform_time(step=5e-5)

    with pytest.raises(SpectrumError, match="time step"):
        levels_of(time, tone(time))


def test_no_fundamental():
    time = uniform_time()
    phasors = levels_of(time, np.full_like(time, 0.6))

    with pytest.raises(SpectrumError, match="fundamental"):
        thd_dbc(phasors)


@pytest.mark.parametrize("options", [{"cycles": 0}, {"cycles": 2.5},
                                     {"harmonics": 1}])
def test_bad_options(options):
    time = uniform_time()

    with pytest.raises(SpectrumError):
        levels_of(time, tone(time), **options)
