"""Measurement errors."""


class MeasureError(Exception):
    """A figure could not be measured from the data given."""


class DataError(MeasureError, ValueError):
    """Input data is missing, garbled, out of range or not finite."""


class SimulationError(MeasureError):
    """An ngspice run failed, timed out or logged an error."""
