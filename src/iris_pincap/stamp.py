"""Stamps of tool runs."""

import hashlib
import json
import os
from pathlib import Path

from .kit import sha256


def text_hash(text):
    """Hash a text or bytes."""
    data = text.encode() if isinstance(text, str) else text
    return hashlib.sha256(data).hexdigest()


def key_of(inputs):
    """Hash the named inputs of a run into one key."""
    return text_hash(json.dumps(inputs, sort_keys=True))


def with_files(inputs, files):
    """Add the sha256 of each named file to the inputs; return None where a file is missing."""
    for name, path in files.items():
        if not Path(path).is_file():
            return None
        inputs[name] = sha256(path)
    return inputs


def _name(path, build):
    """Name an output relative to the build folder, so that a moved build keeps its stamps."""
    return Path(os.path.relpath(Path(path).resolve(), Path(build).resolve())).as_posix()


def kept(stamp, inputs, outputs, build):
    """Tell whether a stamp holds these inputs and every output is as the stamp hashed it.

    A stamp that is missing, garbled or of other inputs means run again, as
    does an output that is missing or has changed since.
    """
    try:
        recorded = json.loads(Path(stamp).read_text())
        if recorded["key"] != key_of(inputs):
            return False
        hashes = recorded["outputs"]
        names = [_name(path, build) for path in outputs]
        if sorted(hashes) != sorted(names):
            return False
        for name in names:
            path = Path(build) / name
            if not path.is_file() or sha256(path) != hashes[name]:
                return False
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return False
    return True


def clear(stamp):
    """Remove a stamp before its run, so that a run that fails leaves none."""
    Path(stamp).unlink(missing_ok=True)


def write(stamp, inputs, outputs, build):
    """Write a stamp of a run's inputs and outputs, under a temporary name, then rename it."""
    record = {
        "key": key_of(inputs),
        "inputs": inputs,
        "outputs": {_name(path, build): sha256(path) for path in outputs},
    }
    stamp = Path(stamp)
    stamp.parent.mkdir(parents=True, exist_ok=True)
    temporary = stamp.with_name(f".{stamp.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    temporary.replace(stamp)
