"""Measurements of the wadband macro from ngspice output.

``wadband.spice`` reads what ngspice writes (raw files and printed tables) and
``wadband.measure`` turns noise and S-parameter data into the idle-branch added
noise factor F_add and each branch's gain. Every failure to read or measure
raises :class:`MeasurementError`.
"""


class MeasurementError(ValueError):
    """Simulator output that can't be read, or a figure that can't be measured."""


from wadband import measure, spice  # noqa: E402

__all__ = ["MeasurementError", "measure", "spice"]
