"""Measurements for the Balqua pixel benches."""

from balqua.measure import MeasureError

__all__ = ["MeasureError"]
