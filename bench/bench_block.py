"""Benchmark: `make block` run time per step for each design folder, with the figures
the flow measures (area, antenna diodes, slack per corner, SPICE vs STA, pair legs)."""
from fractionswing.flows import block

for design in block.designs():
    r = block.run_all(design, log=lambda m: print(m, flush=True))
    print(f"{design} steps (s):", {k: round(v, 2) for k, v in r["seconds"].items()})
    print(f"{design} openroad steps (s):", r["openroad"]["steps"])
    print(f"{design} area {r['openroad']['area']} um^2, worst slack per corner (ns):",
          {c: v["wns"] for c, v in r["sta"].items()})
