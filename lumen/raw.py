# ----------------------------------------------------------------------
# raw.py  Reads ngspice raw files
# ----------------------------------------------------------------------

import logging

import numpy as np
from spicelib import RawRead

from .measure import MeasureError

logging.getLogger("spicelib").setLevel(logging.ERROR)


def read_traces(path, names):
    """Time and the named traces of a transient raw file, as arrays."""
    try:
        return _read(path, names)
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from error


def _read(path, names):
    raw = RawRead(str(path), verbose=False, dialect="ngspice")

    points = raw.get_raw_property("No. Points")
    available = {name.lower(): name for name in raw.get_trace_names()}
    if "time" not in available:
        raise MeasureError(f"{path}: not a transient")
    time = np.abs(np.asarray(raw.get_trace(available["time"]).get_wave(), dtype=float))
    if int(points) != time.size or time.size < 2:
        raise MeasureError(f"{path}: {time.size} of {points} points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    traces = {}
    for name in names:
        key = name.lower()
        if key not in available:
            raise MeasureError(f"{path}: no trace {name}")
        values = np.asarray(raw.get_trace(available[key]).get_wave(), dtype=float)
        if values.size != time.size or not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: trace {name} is incomplete")
        traces[name] = values
    return time, traces
