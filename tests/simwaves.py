"""Waveforms written by the test for flows/sim.py's analyse(), no ngspice: a real Deck of
real benches (each cell on its schematic, cdl/<cell>.cdl, expected values from Icarus;
the deck's text gives the probe columns), and the deck's waves file (where ngspice would
write it) holding one line at t = 0, one at every SAMPLE and one at the end of the run,
each column at the level the test chooses. By default every leg sits in the middle of its
band (the cell's band table), every internal node and every CMOS input and output on its
rail and a switched VREF on the deck's VREF: every check passes; `tweak` moves single
levels."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from fractionswing.cells import registry
from fractionswing.flows import sim

CDL = sim.ROOT / "cdl"
# every cell with a simulation bench: the library's and the described modules
CELLS = registry.names() + [c for c in registry.DESCRIBED_MODULES if c not in registry.names()]


def bench(cell: str, label: str | None = None, bands: Path | None = None) -> sim.Bench:
    return sim.make_bench(cell, netlist=CDL / f"{cell}.cdl", label=label, bands=bands)


def deck(benches, work: Path, corner: str = "tt_025C_1v80", vref: float | None = None) -> sim.Deck:
    drv = sim.read_netlist(CDL / f"{sim.DRIVER}.cdl", sim.DRIVER)
    ld = sim.read_netlist(CDL / f"{sim.LOAD}.cdl", sim.LOAD)
    work.mkdir(parents=True, exist_ok=True)
    d = sim.Deck(corner, benches, drv, ld, work, vref=vref)
    d.text()                                    # fills d.probes and d.meta
    return d


def mid(band) -> float:
    return (band[0] + band[1]) / 2


def times(d: sim.Deck) -> np.ndarray:
    n = max(len(m["bench"].vectors) for m in d.meta)
    return np.array([0.0] + [i * sim.PERIOD + sim.SAMPLE for i in range(n)] + [n * sim.PERIOD])


def levels(d: sim.Deck, tweak=None) -> np.ndarray:
    """[time, column...] at t = 0, every SAMPLE and the end of the run. tweak(label, net,
    what, i, v) -> v may change the level v of `net` (a leg, or `q:<leg>` for the internal
    node behind it, or a CMOS input or output) at vector i; `what` is 'high' or 'low' (the
    leg's or output's role at that vector), 'asleep', or 'source' (a CMOS input)."""
    t = times(d)
    arr = np.zeros((len(t), len(d.probes) + 1))
    arr[:, 0] = t
    vdd = d.vdd

    def put(col, i, b, net, what, v):
        if tweak is not None:
            v = tweak(b.label, net, what, i, v)
        arr[1 + i:, col] = v                       # held to the end of the run
        if i == 0:
            arr[0, col] = v

    for m in d.meta:
        b = m["bench"]
        io = sim.cell_io(b.cell)
        bands, _ = sim.bands_for(b.cell, b.bands)
        for i, vec in enumerate(b.vectors):
            asleep = bool(b.asleep and b.asleep[i])
            for k, p in enumerate(io.inputs):
                kind = m["inputs"][p]
                if kind[0] == "cmos":
                    put(kind[1], i, b, p, "source", vdd * vec[k])
                    continue
                for net, col, high in ((p, kind[1], vec[k] == 1), (f"{p}_N", kind[2], vec[k] == 0)):
                    what = "asleep" if asleep else "high" if high else "low"
                    put(col, i, b, net, what, 0.0 if asleep else mid(bands[net][what]))
                if p in m["internal"]:
                    for net, col, high in ((p, m["internal"][p][0], vec[k] == 1),
                                           (f"{p}_N", m["internal"][p][1], vec[k] == 0)):
                        put(col, i, b, f"q:{net}", "asleep" if asleep else "high" if high else "low",
                            0.0 if asleep or not high else vdd)
            for p in io.outputs:
                kind, want = m["outputs"][p], b.expect[i][p]
                if kind[0] == "pair":
                    for net, col, high in ((p, kind[1], want == 1), (f"{p}_N", kind[2], want == 0)):
                        what = "high" if high else "low"
                        put(col, i, b, net, what, mid(bands[net][what]))
                else:
                    on = d.vref if p == "VREF" else vdd
                    put(kind[1], i, b, p, "high" if want else "low", on if want else 0.0)
    return arr


def write(d: sim.Deck, arr: np.ndarray) -> Path:
    """The levels as the deck's waveforms (d.data: wrdata's layout, its header naming
    the probes)."""
    f = d.data_of()
    head = "time " + " ".join(f"v({p})" for p in d.probes)
    np.savetxt(f, arr, header=head, comments="", fmt="%.9e")
    return f


def analyse(d: sim.Deck, tweak=None) -> dict:
    """{label: Result} of the deck on the levels (with `tweak`)."""
    return {r.label: r for r in sim.analyse(d, write(d, levels(d, tweak)))}


def at(label: str, net: str, what: str, i: int | None, value: float):
    """A tweak: `net` of bench `label` at `value` where it is `what` (at vector i only,
    or at every vector when i is None)."""
    def tw(lab, n, w, k, v):
        return value if (lab, n, w) == (label, net, what) and (i is None or k == i) else v
    return tw


def where_map(d: sim.Deck) -> dict:
    """{(label, net, what): [vector...]} of the default levels (what levels() passes
    to a tweak)."""
    seen = {}

    def note(lab, n, w, k, v):
        seen.setdefault((lab, n, w), []).append(k)
        return v
    levels(d, note)
    return {k: sorted(set(v)) for k, v in seen.items()}


def vectors_where(d: sim.Deck, label: str, net: str, what: str) -> list[int]:
    """The vectors at which `net` of bench `label` is `what`."""
    return where_map(d).get((label, net, what), [])
