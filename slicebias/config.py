# ==========================================================================
# config.py  reader of the sign-off configurations
# ==========================================================================

import tomllib
from pathlib import Path


def read_config(path):
    """The configuration merged with the files it includes."""
    with Path(path).open("rb") as handle:
        data = tomllib.load(handle)
    merged = {}
    for included in _as_list(data.pop("include", None)):
        _merge(merged, read_config(included))
    _merge(merged, data)
    return merged


def _merge(into, data):
    """Lists such as corners, benches and rows add up; other keys replace."""
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        else:
            into[key] = value


def _as_list(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]
