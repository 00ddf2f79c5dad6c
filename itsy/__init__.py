"""ITSY: pulsed TSPC flip-flops for IHP SG13G2."""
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
