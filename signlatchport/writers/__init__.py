"""Writers: a Cell description -> one file format, nothing else."""
import os
import tempfile
from pathlib import Path


def atomic_write(path, data, mode="w") -> Path:
    """Write via a temp file + rename, so an error never leaves a half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, mode) as f:
            f.write(data)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise
    return path
