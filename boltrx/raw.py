"""Reads ngspice raw files through spicelib, and refuses anything it cannot trust."""

import logging
import math
from pathlib import Path

import numpy as np

from . import MeasureError

logging.getLogger("spicelib").setLevel(logging.ERROR)


def read_ac(path, names):
    """{name: complex numpy array} of the frequency axis ('frequency') and the named traces of an
    AC raw file. Refuses what read() refuses."""
    return read(path, names, axis="frequency")


def read(path, names, axis="time"):
    """{name: numpy array} of the time axis ('time') and the named traces of a transient raw file.

    Raises MeasureError for a missing, empty, truncated or garbled file, a missing trace, or a
    trace with a non-finite value.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: the raw file is empty")
    try:
        from spicelib import RawRead
    except ImportError as error:
        raise MeasureError(f"spicelib is not installed: {error}") from None
    try:
        raw = RawRead(str(path), traces_to_read=None, dialect="ngspice", verbose=False)
        known = {name.lower(): name for name in raw.get_trace_names()}
        if axis not in known:
            raise MeasureError(f"{path}: no {axis} axis; not the raw file of that analysis")
        out = {axis: np.abs(np.real(np.asarray(raw.get_trace(known[axis]).get_wave(), dtype=complex)))}
        for name in names:
            if name.lower() not in known:
                raise MeasureError(f"{path}: no trace {name!r}; it holds {sorted(known)}")
            wave = np.asarray(raw.get_trace(known[name.lower()]).get_wave(), dtype=complex)
            out[name] = wave if axis == "frequency" else np.real(wave).astype(float)
    except MeasureError:
        raise
    except Exception as error:  # spicelib raises many kinds for a damaged file
        raise MeasureError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    n = len(out[axis])
    if n < (1 if axis == "frequency" else 3):
        raise MeasureError(f"{path}: only {n} points")
    if declared := _declared_points(path):
        if declared != n:
            raise MeasureError(f"{path}: truncated, {n} of {declared} points")
    for name, wave in out.items():
        if len(wave) != n or not np.all(np.isfinite(wave)):
            raise MeasureError(f"{path}: trace {name} is truncated or holds a non-finite value")
    if np.any(np.diff(out[axis]) < 0):
        raise MeasureError(f"{path}: the {axis} axis runs backwards")
    return out


def _declared_points(path):
    """The 'No. Points:' of the header, and check that the binary body is long enough for it."""
    data = path.read_bytes()
    head_end = data.find(b"Binary:\n")
    text_end = data.find(b"Values:\n")
    end = head_end if head_end >= 0 else text_end
    if end < 0:
        raise MeasureError(f"{path}: no Binary: or Values: section; not an ngspice raw file")
    header = data[:end].decode("latin-1")
    fields = {}
    for line in header.splitlines():
        if ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        points = int(fields["no. points"])
        variables = int(fields["no. variables"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header has no readable point or variable count") from None
    if head_end >= 0:
        body = len(data) - head_end - len(b"Binary:\n")
        complex_data = "complex" in fields.get("flags", "")
        need = points * variables * (16 if complex_data else 8)
        if body < need:
            raise MeasureError(f"{path}: truncated, {body} of {need} bytes of data")
    return points if points > 0 else math.nan
