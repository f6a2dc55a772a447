"""Write a view whole or not at all."""
import os
import tempfile
from pathlib import Path

from .errors import FinedelayError


def write_text_atomic(path, text):
    """Write text to path through a temporary file in the same folder and a rename."""
    target = Path(path)
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise FinedelayError(f"cannot make folder {target.parent}: {error.strerror}") from None
    handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", suffix=".tmp",
                                         dir=target.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        # mkstemp makes the file private (0600); a view is an ordinary file.
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    except OSError as error:
        os.unlink(temporary)
        raise FinedelayError(f"cannot write {target}: {error.strerror}") from None
    except BaseException:
        os.unlink(temporary)
        raise
