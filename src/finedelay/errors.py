"""The one error type that every entry point turns into a one-line message and exit 1."""


class FinedelayError(Exception):
    """A user-facing failure: bad input, a missing kit file or tool, an unproved result."""
