"""Divnotch measurements."""

from .errors import DataError, MeasureError, SimulationError

__all__ = ["DataError", "MeasureError", "SimulationError"]
