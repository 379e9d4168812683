"""Benchmark: `make block` run time per step, the block's area and worst slack."""
from fractionswing.flows import block

r = block.run_all(log=lambda m: print(m, flush=True))
print("steps (s):", {k: round(v, 2) for k, v in r["seconds"].items()})
print("openroad steps (s):", r["openroad"]["steps"])
print(f"area {r['openroad']['area']} um^2, worst slack {r['openroad']['slack']} ns")
