class FsError(Exception):
    """A user-facing error: the CLI prints it on one line and exits non-zero."""
