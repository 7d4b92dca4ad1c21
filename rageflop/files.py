"""Build outputs written under a unique temporary name and renamed into place."""
import json
import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Readers see the old file or the new one, never a part of either, even with make -j."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write_json(path, data, indent=1):
    return write_text(path, json.dumps(data, indent=indent) + "\n")
