# ----------------------------------------------------------------------------
# fit.py                 DDA model parameters from block runs
# ----------------------------------------------------------------------------

import numpy as np


class FitError(ValueError):
    pass


# ============================================================================
# Inputs
# ============================================================================

def _arrays(names, *arrays, least=2, kind=float):
    converted = []
    for name, values in zip(names, arrays):
        try:
            array = np.asarray(values, dtype=kind)
        except (TypeError, ValueError) as problem:
            raise FitError(f"{name} is not numeric: {problem}") from None
        if array.ndim != 1:
            raise FitError(f"{name} must be one-dimensional, it has shape {array.shape}")
        if array.size < least:
            raise FitError(f"{name} holds {array.size} points, at least {least} are needed")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name} holds a value that is not finite")
        converted.append(array)
    sizes = {array.size for array in converted}
    if len(sizes) != 1:
        raise FitError(f"{', '.join(names)} differ in length ({sorted(sizes)})")
    return converted


def _increasing(name, values):
    if np.any(np.diff(values) <= 0):
        raise FitError(f"{name} does not increase strictly")


# ============================================================================
# Open-loop gain and pole
# ============================================================================

def open_loop(frequency, gain, band_hz=10e3):
    """DC gain and dominant pole of a single-pole fit.

    The gain is taken at the lowest frequency, and the pole is placed so that
    the magnitude at band_hz is that of the block run, because the channel's
    response is decided near its band edge.
    """
    frequency, = _arrays(["frequency"], frequency, least=3)
    gain, = _arrays(["gain"], gain, least=3, kind=complex)
    if gain.size != frequency.size:
        raise FitError(f"frequency and gain differ in length ({frequency.size}, {gain.size})")
    _increasing("frequency", frequency)
    if frequency[0] <= 0:
        raise FitError("frequency must be positive")
    if not frequency[0] < band_hz <= frequency[-1]:
        raise FitError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz "
                       f"does not hold the lowest point and {band_hz:g} Hz")

    dc = gain[0]
    if dc.real <= 0:
        raise FitError(f"the DC gain {dc.real:.4g} is not positive, so the block is inverted")
    a0 = abs(dc)

    magnitude = np.interp(np.log(band_hz), np.log(frequency), np.log(np.abs(gain)))
    ratio = a0 / np.exp(magnitude)
    if ratio <= 1.001:
        raise FitError(f"the gain at {band_hz:g} Hz has not fallen below the DC gain, "
                       "so there is no pole to fit")
    pole = band_hz / np.sqrt(ratio ** 2 - 1)
    if pole >= frequency[-1]:
        raise FitError(f"the pole at {pole:g} Hz lies beyond the sweep")
    return a0, pole


# ============================================================================
# Static transfer: offset and third-order term
# ============================================================================

def static(output, error, span=0.3):
    """Offset, DC gain and polynomial terms from a DC sweep inside a loop.

    output is the DDA's output less its centre, error the differential error
    at its pins, v1 - v2 - v3 + v4. The model holds
        a0 (error + vos) = y + k2 y^2 + k3 y^3
    so the error is fitted as a cubic in y over |y| <= span.
    """
    output, error = _arrays(["output", "error"], output, error, least=8)
    inside = np.abs(output) <= span
    if np.count_nonzero(inside) < 8:
        raise FitError(f"only {np.count_nonzero(inside)} points lie within +-{span:g} V")
    y = output[inside]
    if y.min() > -0.5 * span or y.max() < 0.5 * span:
        raise FitError(f"the sweep covers {y.min():.3g} to {y.max():.3g} V, "
                       f"less than half of +-{span:g} V on one side")

    c3, c2, c1, c0 = np.polyfit(y, error[inside], 3)
    if c1 <= 0:
        raise FitError(f"the error grows as {c1:.4g} V/V of the output, "
                       "so the loop is not negative around the DDA")
    a0 = 1 / c1
    residual = error[inside] - np.polyval([c3, c2, c1, c0], y)
    return {
        "a0":       a0,
        "vos":      -c0,
        "k2":       c2 * a0,
        "k3":       c3 * a0,
        "residual": float(np.sqrt(np.mean(residual ** 2))),
    }


# ============================================================================
# Output swing
# ============================================================================

def swing(drive, output, share=0.5):
    """Highest and lowest output where the loop's incremental gain holds.

    drive is the loop's input, output the DDA's output. Each limit is the
    output level at which the incremental gain first falls below share of
    its value at the sweep's centre, going outward.
    """
    drive, output = _arrays(["drive", "output"], drive, output, least=8)
    _increasing("drive", drive)
    gain = np.gradient(output, drive)
    centre = int(np.argmin(np.abs(drive)))
    reference = abs(gain[centre])
    if reference == 0:
        raise FitError("the loop has no gain at the centre of the sweep")

    low_side = np.nonzero(np.abs(gain[:centre + 1]) < share * reference)[0]
    high_side = np.nonzero(np.abs(gain[centre:]) < share * reference)[0]
    if low_side.size == 0 or high_side.size == 0:
        raise FitError("the sweep does not reach the output swing on both sides")
    ends = [output[low_side[-1]], output[centre + high_side[0]]]
    return min(ends), max(ends)


# ============================================================================
# Input capacitance
# ============================================================================

def capacitance_slope(voltage, capacitance):
    """Relative change of a pin's capacitance with its voltage, in 1/V.

    A straight line is fitted, and its slope is divided by its value at the
    mean of the voltages.
    """
    voltage, capacitance = _arrays(["voltage", "capacitance"], voltage, capacitance, least=2)
    if np.ptp(voltage) < 1e-3:
        raise FitError(f"the pin moves by {np.ptp(voltage):.3g} V only")
    if np.any(capacitance <= 0):
        raise FitError("a capacitance is not positive")
    slope, offset = np.polyfit(voltage, capacitance, 1)
    return slope / (slope * voltage.mean() + offset)


# ============================================================================
# Slew rate
# ============================================================================

def slew(time, output, start, stop, low=0.2, high=0.8):
    """Rate of the output between low and high of one step, in V/s.

    The step lies between start and stop. Its levels are the output at start
    and at stop, so the window must hold one whole transition.
    """
    time, output = _arrays(["time", "output"], time, output, least=8)
    _increasing("time", time)
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"the window {start:g} to {stop:g} s lies outside the run")

    inside = (time >= start) & (time <= stop)
    t, v = time[inside], output[inside]
    first, last = v[0], v[-1]
    step = last - first
    if abs(step) < 1e-3:
        raise FitError(f"the output moves by {step:.3g} V only between {start:g} and {stop:g} s")

    # first crossings of the two levels, in the step's own direction
    shape = (v - first) / step
    crossings = []
    for level in (low, high):
        above = np.nonzero(shape >= level)[0]
        if above.size == 0 or above[0] == 0:
            raise FitError(f"the output never crosses {level:.0%} of its step")
        index = above[0]
        fraction = (level - shape[index - 1]) / (shape[index] - shape[index - 1])
        crossings.append(t[index - 1] + fraction * (t[index] - t[index - 1]))
    return (high - low) * abs(step) / (crossings[1] - crossings[0])


# ============================================================================
# Response
# ============================================================================

def f3db(frequency, gain):
    """First frequency at which the magnitude is 3.0103 dB below its first point."""
    frequency, = _arrays(["frequency"], frequency, least=3)
    gain, = _arrays(["gain"], gain, least=3, kind=complex)
    if gain.size != frequency.size:
        raise FitError(f"frequency and gain differ in length ({frequency.size}, {gain.size})")
    _increasing("frequency", frequency)
    level = 20 * np.log10(np.abs(gain))
    relative = level - level[0]
    below = np.nonzero(relative <= -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the response does not fall by 3 dB within the sweep")
    index = below[0]
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = relative[index - 1], relative[index]
    return float(np.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)))
