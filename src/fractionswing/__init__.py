"""fractionswing: double-height differential split-level (DSL) cells for SKY130."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"


def cores() -> int:
    """The cores this process may run on (taskset and CPU sets count; os.cpu_count()
    gives the host's, which oversubscribes a run pinned to fewer)."""
    import os
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 1
