"""Atomic output: a file is written to a temporary name in its folder and renamed, so a failed or
interrupted step never leaves a half-written file behind."""
import os
import tempfile
from pathlib import Path


def atomic(path, write):
    """Call write(tmp_path) and move the result to path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(fd)
    try:
        write(tmp)
        um = os.umask(0)
        os.umask(um)
        os.chmod(tmp, 0o666 & ~um)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return path


def atomic_write(path, text):
    """Write text (LF line ends) atomically."""
    def w(tmp):
        with open(tmp, "w", newline="\n") as fh:
            fh.write(text)
    return atomic(path, w)
