# ----------------------------------------------------------------------------
# spectrum.py            Harmonic levels and THD over whole cycles
# ----------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline


POINTS_PER_CYCLE   = 1024
SAMPLES_PER_PERIOD = 4        # of the highest harmonic, in the source data
UNIFORM_TOLERANCE  = 1e-6     # relative to the time step
FLOOR_DBC          = -300.0


class SpectrumError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Harmonic phasors
# ----------------------------------------------------------------------------

def harmonic_levels(time, signal, freq, cycles=4, harmonics=10,
                    points_per_cycle=POINTS_PER_CYCLE):
    """Peak phasors of DC (index 0) and harmonics 1 to harmonics.

    Phases are referred to time zero, with a cosine as phase zero.
    """
    time = np.asarray(time, dtype=np.float64)
    signal = np.asarray(signal, dtype=np.float64)
    _check_arguments(time, signal, freq, cycles, harmonics, points_per_cycle)

    period = 1.0 / freq
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0] - 1e-9 * period:
        held = (stop - time[0]) / period
        raise SpectrumError(f"record holds {held:.3f} cycles of {freq:g} Hz, "
                            f"{cycles} asked")

    samples = _whole_cycles(time, signal, start, period, cycles, harmonics,
                            points_per_cycle)

    # whole cycles put harmonic k in bin k * cycles
    spectrum = np.fft.rfft(samples) / len(samples)
    orders = np.arange(harmonics + 1)
    phasors = 2.0 * spectrum[orders * cycles]
    phasors[0] = spectrum[0].real
    phasors *= np.exp(-2j * np.pi * orders * freq * start)
    return phasors


def _check_arguments(time, signal, freq, cycles, harmonics, points_per_cycle):
    if time.ndim != 1 or time.shape != signal.shape:
        raise SpectrumError(f"time ({time.shape}) and signal "
                            f"({signal.shape}) differ in shape")
    if len(time) < 2:
        raise SpectrumError(f"record holds {len(time)} points")
    if not freq > 0 or not np.isfinite(freq):
        raise SpectrumError(f"frequency {freq} Hz is not positive")
    if int(cycles) != cycles or cycles < 1:
        raise SpectrumError(f"cycles must be a whole number above 0, not "
                            f"{cycles}")
    if int(harmonics) != harmonics or harmonics < 2:
        raise SpectrumError(f"harmonics must be a whole number from 2, not "
                            f"{harmonics}")
    if points_per_cycle <= 2 * harmonics:
        raise SpectrumError(f"{points_per_cycle} points per cycle cannot "
                            f"hold harmonic {harmonics}")

    for name, values in (("time", time), ("signal", signal)):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise SpectrumError(f"{name} is {values[bad[0]]} at point "
                                f"{bad[0]} ({len(bad)} such points)")
    backward = np.flatnonzero(np.diff(time) <= 0)
    if len(backward):
        point = backward[0] + 1
        raise SpectrumError(f"time does not increase at point {point} "
                            f"({time[point - 1]:.9g} s, then "
                            f"{time[point]:.9g} s)")


def _whole_cycles(time, signal, start, period, cycles, harmonics,
                  points_per_cycle):
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    steps = np.diff(time[first:])
    coarsest = period / (harmonics * SAMPLES_PER_PERIOD)
    if steps.max() > coarsest * (1 + UNIFORM_TOLERANCE):
        raise SpectrumError(f"time step reaches {steps.max():.3g} s in the "
                            f"window, harmonic {harmonics} needs at most "
                            f"{coarsest:.3g} s")

    # uniform grid on whole cycles: take the samples as they are
    nearest = first + int(np.argmin(np.abs(time[first:first + 2] - start)))
    steps = np.diff(time[nearest:])
    step = steps.mean()
    per_cycle = round(period / step)
    if (abs(time[nearest] - start) <= UNIFORM_TOLERANCE * step
            and np.all(np.abs(steps - step) <= UNIFORM_TOLERANCE * step)
            and abs(per_cycle * step - period) <= UNIFORM_TOLERANCE * step
            and len(steps) == cycles * per_cycle):
        return signal[nearest:-1].copy()

    # Keep a few points before the window so that the spline's end
    # condition does not bend its first samples
    lead = max(first - 4, 0)
    spline = CubicSpline(time[lead:], signal[lead:])
    count = cycles * points_per_cycle
    grid = start + np.arange(count) * (period / points_per_cycle)
    return spline(grid)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _fundamental(phasors):
    fundamental = abs(phasors[1])
    if not fundamental > 0:
        raise SpectrumError("fundamental is zero, THD is undefined")
    return fundamental


def _dbc(power_ratio):
    if power_ratio <= 0:
        return FLOOR_DBC
    return max(10.0 * np.log10(power_ratio), FLOOR_DBC)


def thd_dbc(phasors):
    fundamental = _fundamental(phasors)
    power = np.sum(np.abs(phasors[2:]) ** 2)
    return _dbc(power / fundamental ** 2)


def hd_dbc(phasors, order):
    fundamental = _fundamental(phasors)
    return _dbc((abs(phasors[order]) / fundamental) ** 2)


def fundamental_pp(phasors):
    return 2.0 * abs(phasors[1])


def fundamental_phase_deg(phasors):
    return float(np.degrees(np.angle(phasors[1])))
