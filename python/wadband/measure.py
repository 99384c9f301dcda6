"""Branch gain and idle-branch added noise of wadband.

F_add at the low band is the output noise density that the idle 5.25 GHz
branch's own sources make (its 50 ohm termination, its coils' losses and M2's
channel) over the output noise density that the driven port's 50 ohm source
makes, so that NF = 10 log10(1 + other terms + F_add). Densities are in V^2/Hz
at the output; ngspice's onoise_spectrum and its per-generator vectors are in
V/sqrt(Hz) and go through :func:`power_density` first.

Every function takes a frequency vector in Hz and values on it, interpolates
linearly at ``at_hz`` (gain in dB), and returns a :class:`Quantity`. A
frequency outside the data, a length mismatch, a value that is not finite, a
zero source density or a negative noise difference raises
:class:`wadband.MeasurementError`.

    branch_gain_db(frequency, s21, at_hz)                     dB, s21 complex or in dB
    f_add(frequency, idle_density, source_density, at_hz)     ratio
    f_add_from_runs(frequency, all_on, idle_silent, source_density, at_hz)
    f_add_from_contributions(frequency, contributions, idle, source, at_hz)
    noise_factor(frequency, output_density, source_density, at_hz)
    band_centre(frequency, s21, low_hz, high_hz)              Hz, the gain peak
    worst(figures, highest=True)                              (name, Quantity)
"""

import fnmatch
import math
from dataclasses import dataclass

import numpy

from wadband import MeasurementError

__all__ = [
    "MeasurementError",
    "Quantity",
    "band_centre",
    "branch_gain_db",
    "f_add",
    "f_add_from_contributions",
    "f_add_from_runs",
    "noise_factor",
    "power_density",
    "worst",
]


@dataclass(frozen=True)
class Quantity:
    """A measured figure and its unit ("dB", "Hz", or "1" for a ratio)."""

    value: float
    unit: str

    def __float__(self):
        return float(self.value)

    def __str__(self):
        unit = "" if self.unit == "1" else f" {self.unit}"
        return f"{self.value:.6g}{unit}"


# GAIN
def branch_gain_db(frequency, s21, at_hz):
    """S21 of a branch in dB at ``at_hz``, from complex S21 or S21 already in dB."""
    frequency, s21 = _sweep(frequency, s21, "s21")
    if numpy.iscomplexobj(s21):
        magnitude = numpy.abs(s21)
        if numpy.any(magnitude == 0):
            raise MeasurementError("s21 is zero at some frequency, so it has no dB value")
        gain = 20 * numpy.log10(magnitude)
    else:
        gain = s21
    return Quantity(_at(frequency, gain, at_hz), "dB")


def band_centre(frequency, s21, low_hz, high_hz):
    """Frequency of the largest S21 between ``low_hz`` and ``high_hz``."""
    frequency, s21 = _sweep(frequency, s21, "s21")
    if not low_hz < high_hz:
        raise MeasurementError(f"band window {low_hz:g} to {high_hz:g} Hz is empty")
    gain = 20 * numpy.log10(numpy.abs(s21)) if numpy.iscomplexobj(s21) else s21
    inside = numpy.flatnonzero((frequency >= low_hz) & (frequency <= high_hz))
    if len(inside) < 3:
        raise MeasurementError(f"fewer than three points between {low_hz:g} and {high_hz:g} Hz")
    peak = inside[numpy.argmax(gain[inside])]
    if peak in (inside[0], inside[-1]):
        raise MeasurementError(
            f"S21 peaks at the window's edge ({frequency[peak]:g} Hz), so the band centre is not inside it"
        )

    # Parabola through the peak and its neighbours
    x = frequency[peak - 1 : peak + 2]
    y = gain[peak - 1 : peak + 2]
    curve = numpy.polyfit(x - x[1], y, 2)
    if curve[0] >= 0:
        return Quantity(float(frequency[peak]), "Hz")
    return Quantity(float(x[1] - curve[1] / (2 * curve[0])), "Hz")


# NOISE
def power_density(spectrum):
    """V^2/Hz from a noise density in V/sqrt(Hz), as ngspice writes it."""
    return numpy.abs(numpy.asarray(spectrum)) ** 2


def f_add(frequency, idle_density, source_density, at_hz):
    """Idle branch's output noise over the driven source's, at ``at_hz``."""
    frequency, idle = _sweep(frequency, idle_density, "idle_density")
    _, source = _sweep(frequency, source_density, "source_density")
    if numpy.iscomplexobj(idle) or numpy.iscomplexobj(source):
        raise MeasurementError("noise densities must be real powers in V^2/Hz")
    idle_value = _at(frequency, idle, at_hz)
    source_value = _at(frequency, source, at_hz)
    if idle_value < 0:
        raise MeasurementError(f"idle noise density is negative ({idle_value:g} V^2/Hz)")
    if source_value <= 0:
        raise MeasurementError(f"source noise density is {source_value:g} V^2/Hz, not positive")
    return Quantity(idle_value / source_value, "1")


def f_add_from_runs(frequency, all_on, idle_silent, source_density, at_hz, tolerance=1e-6):
    """F_add from two noise runs, all sources on and the idle branch's silent."""
    frequency, on = _sweep(frequency, all_on, "all_on")
    _, silent = _sweep(frequency, idle_silent, "idle_silent")
    idle = on - silent
    if numpy.any(idle < -tolerance * on):
        worst_point = numpy.argmin(idle / on)
        raise MeasurementError(
            f"the run with the idle branch silent is noisier than the run with all on "
            f"(at {frequency[worst_point]:g} Hz), so the runs are swapped or not alike"
        )
    return f_add(frequency, numpy.clip(idle, 0, None), source_density, at_hz)


def f_add_from_contributions(frequency, contributions, idle, source, at_hz):
    """F_add from per-device output noise densities in V^2/Hz.

    ``idle`` lists the idle branch's devices as names or shell patterns, each of
    which must match one device or more, and ``source`` names the driven port's
    source resistor.
    """
    if isinstance(idle, str):
        idle = [idle]
    chosen = set()
    for pattern in idle:
        matched = fnmatch.filter(contributions, pattern)
        if not matched:
            raise MeasurementError(f"no noise generator matches {pattern!r}")
        chosen.update(matched)
    if source not in contributions:
        raise MeasurementError(f"no noise generator {source!r} for the driven source")
    if source in chosen:
        raise MeasurementError(f"the driven source {source!r} is listed among the idle branch's generators")
    idle_density = sum(numpy.asarray(contributions[name], dtype=float) for name in sorted(chosen))
    return f_add(frequency, idle_density, contributions[source], at_hz)


def noise_factor(frequency, output_density, source_density, at_hz):
    """Noise factor F from the total output density and the driven source's part."""
    ratio = f_add(frequency, output_density, source_density, at_hz)
    if ratio.value < 1 - 1e-9:
        raise MeasurementError(f"output noise is below the source's own ({ratio.value:.4g} of it)")
    return Quantity(ratio.value, "1")


# CORNERS
def worst(figures, highest=True):
    """The name and figure of the worst corner, the highest unless told otherwise."""
    if not figures:
        raise MeasurementError("no figures to pick the worst of")
    items = [(name, _quantity(figure, name)) for name, figure in figures.items()]
    units = {figure.unit for _, figure in items}
    if len(units) > 1:
        raise MeasurementError(f"figures in different units ({', '.join(sorted(units))})")
    for name, figure in items:
        if not math.isfinite(figure.value):
            raise MeasurementError(f"figure at {name} is not finite")
    pick = max if highest else min
    return pick(items, key=lambda item: item[1].value)


def _quantity(figure, name):
    if isinstance(figure, Quantity):
        return figure
    try:
        return Quantity(float(figure), "1")
    except (TypeError, ValueError):
        raise MeasurementError(f"figure at {name} is not a number: {figure!r}") from None


# SWEEPS
def _sweep(frequency, values, name):
    frequency = numpy.atleast_1d(numpy.asarray(frequency))
    values = numpy.atleast_1d(numpy.asarray(values))
    if numpy.iscomplexobj(frequency):
        if numpy.any(frequency.imag):
            raise MeasurementError("frequency has an imaginary part")
        frequency = frequency.real
    if frequency.ndim != 1 or values.ndim != 1:
        raise MeasurementError(f"frequency and {name} must be one-dimensional")
    if len(frequency) == 0:
        raise MeasurementError("no frequency points")
    if len(values) != len(frequency):
        raise MeasurementError(f"{name} has {len(values)} points against {len(frequency)} frequencies")
    if values.dtype.kind not in "fciu" or frequency.dtype.kind not in "fiu":
        raise MeasurementError(f"frequency and {name} must be numbers")
    frequency = frequency.astype(float)
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"frequency or {name} is not finite")
    if len(frequency) > 1:
        steps = numpy.diff(frequency)
        if numpy.all(steps < 0):
            frequency, values = frequency[::-1], values[::-1]
        elif not numpy.all(steps > 0):
            raise MeasurementError("frequency is not strictly monotonic")
    if values.dtype.kind in "iu":
        values = values.astype(float)
    return frequency, values


def _at(frequency, values, at_hz):
    at_hz = float(at_hz)
    low, high = frequency[0], frequency[-1]
    slack = 1e-9 * max(abs(low), abs(high))
    if not low - slack <= at_hz <= high + slack:
        raise MeasurementError(f"{at_hz:g} Hz is outside the data ({low:g} to {high:g} Hz)")
    if len(frequency) == 1:
        return values[0].item()
    at_hz = min(max(at_hz, low), high)
    if numpy.iscomplexobj(values):
        return complex(numpy.interp(at_hz, frequency, values.real), numpy.interp(at_hz, frequency, values.imag))
    return float(numpy.interp(at_hz, frequency, values))
