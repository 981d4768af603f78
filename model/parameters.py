"""The parameter file of one corner, written by the model bench."""

import math
import tomllib

from model.timing import ChannelTiming

# file key, field, scale from the file's unit to seconds
KEYS = [("sense_delay_ns", "sense_delay", 1e-9), ("rc_ns", "rc", 1e-9), ("k", "k", 1.0),
        ("comparator_delay_ns", "comparator_delay", 1e-9), ("rearm_ns", "rearm_time", 1e-9),
        ("crossing_ns", "crossing_time", 1e-9)]


def read_parameters(path):
    """(corner, ChannelTiming) from a parameter file. Any missing, unknown or garbled entry raises."""
    with open(path, "rb") as handle:
        try:
            table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: unreadable parameter file: {error}") from None

    expected = {"corner"} | {key for key, _, _ in KEYS}
    missing = sorted(expected - table.keys())
    unknown = sorted(table.keys() - expected)
    if missing or unknown:
        raise ValueError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
    if not isinstance(table["corner"], str) or not table["corner"]:
        raise ValueError(f"{path}: corner must be a name")

    fields = {}
    for key, field, scale in KEYS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: {key} must be a positive number, not {value!r}")
        fields[field] = value * scale
    return table["corner"], ChannelTiming(**fields)


def write_parameters(path, corner, timing, note):
    """Write a corner's parameter file, with note as its first line."""
    lines = [f"# {note}", f'corner = "{corner}"']
    lines += [f"{key} = {getattr(timing, field) / scale:.6g}" for key, field, scale in KEYS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
