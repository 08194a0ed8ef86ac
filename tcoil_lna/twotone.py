"""Two-tone records: tone phasors, IM3 and the third-order intercept."""

import math

import numpy as np

from tcoil_lna.measure import MeasurementError, read_wrdata

LOAD_OHMS = 50.0

# columns of a table of two-tone levels, one row an input power
LEVEL_COLUMNS = ["pin_dbm", "fund_dbm", "im3_dbm"]


def read_record(path, column):
    """A transient record on a uniform time grid, as ngspice's linearize leaves it."""
    columns = read_wrdata(path, [column])
    time, values = columns["time"], columns[column]
    if len(time) < 64:
        raise MeasurementError(f"{path}: {len(time)} samples is too short a record")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    if np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise MeasurementError(f"{path}: samples are not evenly spaced; linearize the record")
    return time, values


def phasors(time, values, frequencies):
    """Complex amplitudes of cosines at the given frequencies, through a Hann window.

    The window must hold a whole number of cycles of every frequency and at least two bins
    between any two of them; the Hann window then keeps the tones out of each other's bins.
    """
    # linearize keeps both ends, so the last sample opens the next period
    step = time[1] - time[0]
    span = time[-1] - time[0]
    time, values = time[:-1], values[:-1]
    bins = [frequency * span for frequency in frequencies]
    for frequency, count in zip(frequencies, bins):
        if abs(count - round(count)) > 1e-3:
            raise MeasurementError(f"{span * 1e9:.4g} ns does not hold a whole number of cycles of {frequency:g} Hz")
    spacing = min(abs(a - b) for index, a in enumerate(bins) for b in bins[index + 1:]) if len(bins) > 1 else 2
    if spacing < 2 - 1e-6:
        raise MeasurementError(f"tones closer than two bins in a {span * 1e9:.4g} ns window")
    if max(frequencies) * step > 0.1:
        raise MeasurementError(f"a {step * 1e12:.3g} ps step is too coarse for {max(frequencies):g} Hz")

    offset = time - time[0]
    window = 0.5 - 0.5 * np.cos(2 * np.pi * offset / span)
    centred = values - np.sum(window * values) / np.sum(window)
    return [2 * np.sum(window * centred * np.exp(-2j * np.pi * frequency * time)) / np.sum(window)
            for frequency in frequencies]


def power_dbm(amplitude, ohms=LOAD_OHMS):
    power = abs(amplitude) ** 2 / (2 * ohms)
    if not power > 0:
        raise MeasurementError("a tone of zero amplitude")
    return 10 * math.log10(power / 1e-3)


def intermod(time, values, first, second, pin_dbm):
    """Fundamentals and IM3 products of a two-tone record, with the tones in either order.

    Returns a dict per side ('lower' at 2 f_low - f_high, 'upper' at 2 f_high - f_low) with
    the output phasors, their powers, the IIP3 that side gives, and the side of lower IIP3.
    """
    if first == second:
        raise MeasurementError("the two tones are at one frequency")
    low, high = sorted((first, second))
    lower_im3, upper_im3 = 2 * low - high, 2 * high - low
    if lower_im3 <= 0:
        raise MeasurementError("the lower IM3 product falls at or below DC")
    fund_low, fund_high, im3_low, im3_high = phasors(time, values, [low, high, lower_im3, upper_im3])

    sides = {}
    for name, fundamental, other, product, frequency in (
            ("lower", fund_low, fund_high, im3_low, lower_im3),
            ("upper", fund_high, fund_low, im3_high, upper_im3)):
        fund_dbm, im3_dbm = power_dbm(fundamental), power_dbm(product)

        # the IM3 phase against its fundamentals carries the sign of g3 relative to g1
        angle = np.angle(product) - 2 * np.angle(fundamental) + np.angle(other)
        sides[name] = {
            "frequency": frequency,
            "fundamental": fundamental, "other": other, "product": product,
            "fund_dbm": fund_dbm, "im3_dbm": im3_dbm,
            "iip3_dbm": pin_dbm + (fund_dbm - im3_dbm) / 2,
            "angle": float(np.angle(np.exp(1j * angle))),
        }
    worst = min(sides, key=lambda name: sides[name]["iip3_dbm"])
    return {"low": low, "high": high, "sides": sides, "worst": worst,
            "iip3_dbm": sides[worst]["iip3_dbm"]}


def intercept(levels):
    """IIP3 of lines of slope 1 and 3 fitted to (pin_dbm, fund_dbm, im3_dbm) rows.

    The fit refuses rows that leave the cubic region: each line's own slope must be within
    0.1 of 1 and of 3.
    """
    if len(levels) < 3:
        raise MeasurementError(f"{len(levels)} levels are too few for an intercept")
    pin, fund, im3 = (np.array(column, dtype=float) for column in zip(*levels))
    if not np.all(np.isfinite([pin, fund, im3])):
        raise MeasurementError("a level is not a finite number")
    fund_slope = np.polyfit(pin, fund, 1)[0]
    im3_slope = np.polyfit(pin, im3, 1)[0]
    if abs(fund_slope - 1) > 0.1 or abs(im3_slope - 3) > 0.1:
        raise MeasurementError(f"slopes {fund_slope:.3f} and {im3_slope:.3f} are not 1 and 3: outside the cubic region")
    gain = np.mean(fund - pin)
    im3_offset = np.mean(im3 - 3 * pin)
    return float((gain - im3_offset) / 2), float(fund_slope), float(im3_slope)
