"""ITSY: pulsed TSPC flip-flops for IHP SG13G2."""
import os
from pathlib import Path


class ItsyError(Exception):
    """A bad input or setting, reported to the user without a traceback."""


def read_text(path):
    """The text of a UTF-8 file. A file that can't be opened raises OSError for the caller to report."""
    data = Path(path).read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise ItsyError(f"{path}:{line}: byte {data[error.start]:#04x} at offset {error.start} is not UTF-8 text") from None


def read_file(path):
    """The text of a UTF-8 file, with a file that can't be opened or decoded as a one-line error."""
    try:
        return read_text(path)
    except OSError as error:
        raise ItsyError(f"{path}: {error.strerror}") from None


def writable(path):
    """A folder to write into, made with its parents where they are missing."""
    path = Path(path)
    for part in (*reversed(path.parents), path):
        if part.exists() and not part.is_dir():
            raise ItsyError(f"cannot write into {path}: {part} is a file, not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ItsyError(f"cannot make the folder {path}: {error.strerror}") from None
    if not os.access(path, os.W_OK | os.X_OK):
        raise ItsyError(f"cannot write into the folder {path}")
    return path


def write_text(path, text):
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise ItsyError(f"cannot write {path}: {error.strerror}") from None
