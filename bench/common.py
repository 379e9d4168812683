"""What the benches share: their arguments and their exit codes (issue 21). Bad input,
that is an argument error or an unknown cell, corner, design or set named on the
command line, gets one line `error: ...` and exit 2; a run that fails otherwise (a tool
missing or failing, ngspice failing, a flow raising after the input was accepted)
prints what it could, then one line `error: ...` or its own FAIL lines, and exits 1.
`make bench` stops at once on exit 2 only and names the benches that exited 1.

flows/arrays.run_cli (the product's CLI) maps every FsError to 2; the benches run
through run_bench below instead, which tells the two apart by BadInput."""
from __future__ import annotations

import argparse
import subprocess
import sys
from contextlib import contextmanager

from fractionswing.errors import FsError


class BadInput(FsError):
    """An argument or a name on the command line the bench cannot take: exit 2."""


class Parser(argparse.ArgumentParser):
    """argparse whose errors are BadInput: one line, exit 2, no usage block."""

    def error(self, message):
        raise BadInput(message)


@contextmanager
def check_input():
    """The names on the command line checked: an FsError raised in here is bad input.
    Only lookups go in here, never a tool or a flow (their failure is exit 1)."""
    try:
        yield
    except BadInput:
        raise
    except FsError as e:
        raise BadInput(str(e)) from None


def names(text: str) -> list[str]:
    """A comma list (`--corner tt,ss`), empty items dropped; an empty list is bad input."""
    out = [x.strip() for x in text.split(",") if x.strip()]
    if not out:
        raise BadInput(f"empty list '{text}'")
    return out


def count(text: str) -> int:
    """A whole number of at least 1 (`-j N`)."""
    try:
        n = int(text)
    except ValueError:
        n = 0
    if n < 1:
        raise BadInput(f"want a whole number of at least 1, not '{text}'")
    return n


def run_bench(main) -> None:
    """A bench's entry point: exit with main's code; BadInput -> one line, exit 2; any
    other FsError, a tool that could not start (OSError) or timed out -> one line, exit 1."""
    try:
        code = main(sys.argv[1:])
    except BadInput as e:
        sys.exit(_error(e, 2))
    except (FsError, OSError, subprocess.SubprocessError) as e:
        sys.exit(_error(e, 1))
    sys.exit(code)


def _error(e: Exception, code: int) -> int:
    print(f"error: {' '.join(str(e).split()) or type(e).__name__}", file=sys.stderr)
    return code
