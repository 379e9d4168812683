"""What the benches share: their arguments and exit codes follow the CLI's rule (bad
input: one line `error: ...` and exit 2, through flows/arrays.run_cli)."""
from __future__ import annotations

import argparse

from fractionswing.errors import FsError
from fractionswing.flows.arrays import run_cli  # noqa: F401  (each bench's entry point)


class Parser(argparse.ArgumentParser):
    """argparse whose errors are FsError: one line, exit 2, no usage block."""

    def error(self, message):
        raise FsError(message)


def names(text: str) -> list[str]:
    """A comma list (`--corner tt,ss`), empty items dropped; an empty list is bad input."""
    out = [x.strip() for x in text.split(",") if x.strip()]
    if not out:
        raise FsError(f"empty list '{text}'")
    return out


def count(text: str) -> int:
    """A whole number of at least 1 (`-j N`)."""
    try:
        n = int(text)
    except ValueError:
        n = 0
    if n < 1:
        raise FsError(f"want a whole number of at least 1, not '{text}'")
    return n
