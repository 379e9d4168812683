"""Benchmark: wall time of `make cells` (all cells, parallel) and per-cell generation.
Prints figures; asserts nothing about speed."""
import os
import subprocess
import sys
import time

from fractionswing.cells import registry
from fractionswing.flows import build
from fractionswing import cores

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

for name in registry.names():
    t0 = time.perf_counter()
    c = registry.draw(name)
    t1 = time.perf_counter()
    build.write_gds(c, build.BUILD / "gds" / f"{name}.gds")
    t2 = time.perf_counter()
    print(f"{name:14s} draw {1000 * (t1 - t0):7.1f} ms  gds {1000 * (t2 - t1):7.1f} ms")

t0 = time.perf_counter()
subprocess.run([os.path.join(os.path.dirname(sys.executable), "fractionswing"), "cells"],
               check=True, cwd=ROOT, stdout=subprocess.DEVNULL)
print(f"fractionswing cells (all, {cores()} cores): {time.perf_counter() - t0:.2f} s wall")
