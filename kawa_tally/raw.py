"""ngspice raw files."""

import math
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    """A raw file that can't be trusted."""


def load(path, names):
    """Return the axis, the named traces and the stated point count of a raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, traces_to_read="*", verbose=False)
        axis = np.asarray(raw.get_axis())
        stated = int(raw.get_raw_property("No. Points"))
        found = {name.lower(): name for name in raw.get_trace_names()}
        traces = {}
        for name in names:
            if name.lower() not in found:
                raise RawError(f"{path}: no trace {name} (has {', '.join(found)})")
            traces[name] = np.asarray(raw.get_trace(found[name.lower()]).get_wave())
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{path}: unreadable raw file: {error}") from error

    # Reject short or garbled data
    if len(axis) != stated or len(axis) < 2:
        raise RawError(f"{path}: {len(axis)} points read, {stated} stated")
    for name, trace in traces.items():
        if len(trace) != len(axis) or not np.all(np.isfinite(trace)):
            raise RawError(f"{path}: trace {name} is short or not finite")
    return axis, traces


def read(path, names):
    """Return the axis and the named traces of a transient raw file as arrays."""
    axis, traces = load(path, names)
    axis = np.asarray(axis, dtype=float)
    if not np.all(np.isfinite(axis)) or np.any(np.diff(np.abs(axis)) <= 0):
        raise RawError(f"{path}: the time axis is not finite and rising")
    return np.abs(axis), {name: np.asarray(trace, dtype=float) for name, trace in traces.items()}


def read_ac(path, names):
    """Return the frequency and the named complex traces of an AC raw file."""
    axis, traces = load(path, names)
    if not np.iscomplexobj(axis):
        raise RawError(f"{path}: not an AC raw file")
    frequency = np.real(axis)
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise RawError(f"{path}: the frequency axis is not finite and rising")
    return frequency, {name: np.asarray(trace, dtype=complex) for name, trace in traces.items()}


def figure(name, value):
    """Print one figure in the form that the sign-off reads."""
    if value is None or not math.isfinite(value):
        raise RawError(f"{name} could not be measured")
    print(f"{name} = {value:.6g}", flush=True)
