from bouts._validate import MeasurementError

__all__ = ["MeasurementError"]
__version__ = "0.1.0"
