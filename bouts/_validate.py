import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def samples(name, values, minimum=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} points, at least {minimum} are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name} is not finite at index {bad[0]}")
    return array


def times(name, values, minimum=2):
    array = samples(name, values, minimum)
    steps = np.diff(array)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        raise MeasurementError(f"{name} is not strictly increasing at index {bad[0] + 1}")
    return array


def waveform(t, v, minimum=2):
    t = times("time", t, minimum)
    v = samples("waveform", v, minimum)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points but the waveform has {v.size}")
    return t, v


def number(name, value, positive=False):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    if positive and result <= 0:
        raise MeasurementError(f"{name} must be positive, got {result}")
    return result


def integer(name, value, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} must be an integer, got {value!r}")
    if minimum is not None and value < minimum:
        raise MeasurementError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def bits(values, minimum=1):
    if values is None:
        raise MeasurementError("bits are missing")
    if isinstance(values, str):
        if set(values) - {"0", "1"}:
            raise MeasurementError("bits hold a symbol other than 0 or 1")
        array = np.frombuffer(values.encode("ascii"), dtype=np.uint8) - ord("0")
    else:
        array = np.asarray(values)
        if array.ndim != 1:
            raise MeasurementError(f"bits must be one-dimensional, got shape {array.shape}")
        if array.dtype.kind not in "biuf":
            raise MeasurementError(f"bits must be numbers, got {array.dtype}")
        if np.any((array != 0) & (array != 1)):
            raise MeasurementError("bits hold a value other than 0 or 1")
    if array.size < minimum:
        raise MeasurementError(f"{array.size} bits given, at least {minimum} are needed")
    return array.astype(np.uint8)


# OUTPUT FILES
def _output_fault(path, error, own=False):
    if isinstance(error, IsADirectoryError):
        return f"{path} is a folder"
    folders = [path, *path.parents] if own else list(path.parents)
    blocker = next((folder for folder in folders if folder.is_file()), None)
    if blocker is not None:
        return f"{blocker} is a file, not a folder"
    if isinstance(error, FileNotFoundError):
        return f"the folder {path.parent} does not exist"
    return error.strerror or str(error)


def write_text(path, text, what, error=ValueError):
    path = Path(path)
    try:
        path.write_text(text)
    except OSError as fault:
        fault = _output_fault(path, fault)
        raise error(f"{path}: cannot write {what}: {fault}") from None


def make_folder(path):
    path = Path(path)
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as fault:
        fault = _output_fault(path, fault, own=True)
        raise ValueError(f"{path}: cannot create the folder: {fault}") from None
    return path
