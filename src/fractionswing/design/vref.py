"""`fractionswing vref --sweep`: VREF sweep of a DSL buffer chain, functional window,
operating VREF per corner and the static-current law k (VDD - Vref + Vtn + Vtp)^2.

One ngspice session per corner (the corners run concurrently); inside it a .control
loop alters VREF (and temperature) and runs one transient each.

Static current ("Istat") is the supply current of ONE load stage (stage S4's own VPWR)
4.9 ns after the chain input's last edge, mean of both logic states: the current a
stage draws between transitions at 100 MHz..1 GHz, and the one fitted to the law.
It is not a DC value: the reduced-swing high node keeps creeping up through the
sub-threshold cascode (logarithmically, for microseconds), so the current keeps
falling (tt, VREF 1.3 V: 25 uA at 10 ns, 19 at 100 ns, 14 at 1 us, 6.6 at DC).
The DC operating-point value ("Idc", input held low) is printed beside it; '*' marks
rows where Istat still moved by >5 % over the last ns.
"""
from __future__ import annotations

import argparse
import json
import math
import time
from pathlib import Path

import numpy as np

from ..errors import FsError
from . import sim

N_STAGES = 6
T_STATIC_NS = 4.9          # after the last input edge
FULL_HI, FULL_LO = 0.8 * sim.VDD, 0.2 * sim.VDD   # full-swing pair must reach these
MIN_DIFF = 0.10            # V, every reduced-swing pair must be split by this, right sign
SETTLE_TOL = 0.05


def _checks() -> tuple[str, str]:
    """meas lines: sign of every stage's reduced-swing pair in both states."""
    lines, echo = [], []
    for k in range(N_STAGES + 1):
        lines.append(f"let dd{k} = v(x{k})-v(x{k}n)")
        lines.append(f"meas tran a{k} find dd{k} at=5.4n")
        lines.append(f"meas tran b{k} find dd{k} at=10.4n")
        echo.append(f"a{k}=$&a{k} b{k}=$&b{k}")
    return "\n".join(lines), " ".join(echo)


THRESH_EXTRA = """
* threshold probes (constant current 100 nA * W/L): cascode at Vsb=0.5 V, Vds=1.0 V;
* load pfet at |Vds|=1.8 V.  Not connected to the chain.
Vtg tg 0 0
Vtdn tdn 0 1.5
Vtsn tsn 0 0.5
XTN tdn tg tsn 0 sky130_fd_pr__nfet_01v8 w={casc_w} l={casc_l} nf={casc_nf}
Vtsp tsp 0 1.8
Vtdp tdp 0 0
XTP tdp tg tsp tsp LOADMODEL w={load_w} l={load_l} nf={load_nf}
"""

THRESH_POST = """
option temp=$fit_temp
dc Vtg 0 1.8 0.002
let icn = -1e-7*@casc_w@/@casc_l@
let icp = 1e-7*@load_w@/@load_l@
meas dc vgn when i(Vtdn)=icn
meas dc vgp when i(Vtdp)=icp
echo "@@ kind=vt temp=$fit_temp vgn=$&vgn vgp=$&vgp"
"""


def build_deck(corner: str, sizes: dict, vrefs, temps, stage="dsl_buf_x1",
               cw="5f", fit_temp=25, overrides=None, cells_path: Path | None = None) -> str:
    sim.check_corner(corner)
    s = {k: dict(v) if isinstance(v, dict) else v for k, v in sizes.items()}
    for k, v in (overrides or {}).items():
        s[k] = {**s[k], **v}
    checks, echo = _checks()
    cw_ = float(s["casc_n"]["w"]) * int(s["casc_n"].get("nf", 1))
    lw_ = float(s["load_p"]["w"]) * int(s["load_p"].get("nf", 1))
    post = (THRESH_POST.replace("$fit_temp", str(fit_temp))
            .replace("@casc_w@", f"{cw_:g}").replace("@casc_l@", f"{s['casc_n']['l']:g}")
            .replace("@load_w@", f"{lw_:g}").replace("@load_l@", f"{s['load_p']['l']:g}"))
    term = "dsl_term"
    return sim.render(
        "chain.sp", models=sim.models(corner), corner=corner, cells=str(cells_path),
        stage=stage, term=term, cw=cw,
        extra=THRESH_EXTRA.replace("LOADMODEL", s["load_p"]["model"]),
        temps=" ".join(str(t) for t in temps),
        vrefs=" ".join(f"{v:.4g}" for v in vrefs),
        checks=checks, echo=echo, post=post)


def _f(row, k):
    v = row.get(k)
    return v if isinstance(v, float) and math.isfinite(v) else None


def analyse(row: dict) -> dict:
    """Reduce one raw bench row to the table figures and the functional verdict."""
    out = {"temp": row["temp"], "vref": row["vref"]}
    t = [_f(row, k) for k in ("tr2", "tr4", "tf2", "tf4")]
    out["delay_r"] = (t[1] - t[0]) / 2 if t[0] is not None and t[1] is not None else None
    out["delay_f"] = (t[3] - t[2]) / 2 if t[2] is not None and t[3] is not None else None
    ds = [d for d in (out["delay_r"], out["delay_f"]) if d is not None]
    out["delay"] = sum(ds) / 2 if len(ds) == 2 and min(ds) > 0 else None
    i0 = _f(row, "i0")
    out["idc"] = -i0 if i0 is not None else None
    i = [_f(row, k) for k in ("i1", "i2", "i1e", "i2e")]
    if None not in i:
        out["istat"] = -(i[0] + i[1]) / 2
        early = -(i[2] + i[3]) / 2
        out["settled"] = abs(early - out["istat"]) <= SETTLE_TOL * max(abs(out["istat"]), 1e-9)
    else:
        out["istat"], out["settled"] = None, False
    lv = {k: _f(row, k) for k in ("rh", "rl", "rh2", "rl2", "fh", "fl", "fh2", "fl2")}
    ok_lv = None not in lv.values()
    if ok_lv:
        out["red_hi"] = (lv["rh"] + lv["rh2"]) / 2
        out["red_lo"] = (lv["rl"] + lv["rl2"]) / 2
        out["full_hi"] = min(lv["fh"], lv["fh2"])
        out["full_lo"] = max(lv["fl"], lv["fl2"])
    reasons = []
    for k in range(N_STAGES + 1):
        a, b = _f(row, f"a{k}"), _f(row, f"b{k}")
        if a is None or b is None or a < MIN_DIFF or b > -MIN_DIFF:
            reasons.append(f"stage{k}-logic")
            break
    if not ok_lv:
        reasons.append("levels")
    else:
        if out["full_hi"] < FULL_HI:
            reasons.append("full-high")
        if out["full_lo"] > FULL_LO:
            reasons.append("full-low")
    if out["delay"] is None:
        reasons.append("no-crossing")
    if out["istat"] is None:
        reasons.append("no-current")
    out["functional"] = not reasons
    out["why"] = ",".join(reasons) or "ok"
    return out


def sweep(corners, vrefs, temps=(25,), sizes=None, stage="dsl_buf_x1",
          overrides=None, cw="5f", tag="sweep", work: Path | None = None) -> dict:
    """{corner: {"rows": [...], "vt": {...}}} for every corner, one session each, in a
    folder of this run's own (sim.run_dir: build/design/<tag>_XXXXXXXX, removed at the
    end, or the caller's `work`)."""
    sizes = sizes or sim.load_sizes()
    fit_temp = 25 if 25 in temps else temps[0]
    with sim.run_dir(tag, work) as wd:
        cells = wd / "cells.spice"
        sim.write_atomic(cells, sim.render_lib(sizes, overrides))
        jobs = [(build_deck(c, sizes, vrefs, temps, stage=stage, cw=cw,
                            fit_temp=fit_temp, overrides=overrides, cells_path=cells), wd, f"chain_{c}")
                for c in corners]
        got = sim.run_many(jobs)
    res = {}
    for c, rows in zip(corners, got):
        vt = next((r for r in rows if r.get("kind") == "vt"), {})
        vtn = _f(vt, "vgn") - 0.5 if _f(vt, "vgn") is not None else None
        vtp = _f(vt, "vgp") - 1.8 if _f(vt, "vgp") is not None else None
        res[c] = {"rows": [analyse(r) for r in rows if "vref" in r],
                  "vt": {"vtn": vtn, "vtp": vtp, "temp": fit_temp}}
    return res


def window(rows, temp=None) -> tuple[float, float] | None:
    """Widest contiguous run of functional VREF points (at one temperature)."""
    rs = sorted((r for r in rows if temp is None or r["temp"] == temp), key=lambda r: r["vref"])
    best, cur = None, []
    for r in rs + [None]:
        if r is not None and r["functional"]:
            cur.append(r["vref"])
            continue
        if cur and (best is None or cur[-1] - cur[0] > best[1] - best[0]):
            best = (cur[0], cur[-1])
        cur = []
    return best


def choose_vref(rows, temp=None, vdd=sim.VDD) -> float | None:
    """Operating point (the paper's rule, VREF = VDD/2 + Vtn): the highest VREF whose
    reduced-swing high stays at or below VDD/2, so no tree NMOS sees Vds > VDD/2, among
    points that are functional with both grid neighbours functional (one step of margin)."""
    rs = sorted((r for r in rows if temp is None or r["temp"] == temp), key=lambda r: r["vref"])
    cand = [rs[i] for i in range(1, len(rs) - 1)
            if rs[i - 1]["functional"] and rs[i]["functional"] and rs[i + 1]["functional"]
            and rs[i]["red_hi"] <= vdd / 2]
    if not cand:
        return None
    return max(cand, key=lambda r: r["vref"])["vref"]


def fit_law(rows, temp=25, vdd=sim.VDD, vt=None):
    """Fit I = k (VDD - Vref + Vt_sum)^2 over the functional points at `temp` by a
    straight line of sqrt(I) against Vref. Returns k, Vt_sum (= Vtn + Vtp), R^2 of the
    current, residuals and the range of Vref where |residual| <= 10 %."""
    rs = [r for r in rows if r["temp"] == temp and r["functional"] and r["istat"] and r["istat"] > 0]
    if len(rs) < 3:
        return None
    v = np.array([r["vref"] for r in rs])
    i = np.array([r["istat"] for r in rs])
    slope, icpt = np.polyfit(v, np.sqrt(i), 1)
    sk = -slope
    k = sk ** 2
    vts = icpt / sk - vdd
    pred = k * np.clip(vdd - v + vts, 0, None) ** 2
    ss_res = float(np.sum((i - pred) ** 2))
    ss_tot = float(np.sum((i - i.mean()) ** 2))
    r2 = 1 - ss_res / ss_tot if ss_tot > 0 else float("nan")
    rel = (i - pred) / i
    res = {"k": k, "vt_sum": vts, "r2": r2, "vref": v, "i": i, "pred": pred, "rel": rel,
           "holds": holds(v, rel), "n": len(rs)}
    if vt and vt.get("vtn") is not None and vt.get("vtp") is not None:
        res["vt_sum_dev"] = vt["vtn"] + vt["vtp"]
    return res


LAW_TOL = 0.10       # the law holds where |(I - fit) / I| <= 10 %


def holds(v, rel) -> list[tuple[float, float]]:
    """Runs of VREF (in rising order) where the relative residual is within LAW_TOL."""
    spans, cur = [], []
    for j in np.argsort(v, kind="stable"):
        if abs(rel[j]) <= LAW_TOL:
            cur.append(float(v[j]))
        elif cur:
            spans.append((cur[0], cur[-1]))
            cur = []
    if cur:
        spans.append((cur[0], cur[-1]))
    return spans


def fmt(x, scale=1.0, spec="{:.1f}"):
    return "-" if x is None else spec.format(x * scale)


def table(corner, rows) -> str:
    head = (f"corner {corner}\n"
            f"{'T':>5} {'VREF':>5} {'delay':>7} {'tr':>6} {'tf':>6} {'Istat':>7} {'Idc':>8} "
            f"{'red_hi':>6} {'red_lo':>6} {'full_hi':>7} {'full_lo':>7} func\n"
            f"{'C':>5} {'V':>5} {'ps':>7} {'ps':>6} {'ps':>6} {'uA':>7} {'uA':>8} "
            f"{'V':>6} {'V':>6} {'V':>7} {'V':>7}")
    lines = [head]
    for r in rows:
        lines.append(f"{r['temp']:5.0f} {r['vref']:5.2f} {fmt(r['delay'], 1e12):>7} "
                     f"{fmt(r['delay_r'], 1e12):>6} {fmt(r['delay_f'], 1e12):>6} "
                     f"{fmt(r['istat'], 1e6, '{:.2f}') + ('' if r['settled'] else '*'):>7} "
                     f"{fmt(r['idc'], 1e6, '{:.2f}'):>8} {fmt(r.get('red_hi'), 1, '{:.3f}'):>6} "
                     f"{fmt(r.get('red_lo'), 1, '{:.3f}'):>6} {fmt(r.get('full_hi'), 1, '{:.3f}'):>7} "
                     f"{fmt(r.get('full_lo'), 1, '{:.3f}'):>7} "
                     f"{'yes' if r['functional'] else 'no (' + r['why'] + ')'}")
    return "\n".join(lines)


def plot(res, path: Path, fits) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 2, figsize=(10, 7))
    colors = {"tt": "C0", "ss": "C3", "ff": "C2"}
    for c, d in res.items():
        for t in sorted({r["temp"] for r in d["rows"]}):
            rs = [r for r in d["rows"] if r["temp"] == t]
            v = [r["vref"] for r in rs]
            ls = {-40: ":", 25: "-", 27: "-", 125: "--"}.get(int(t), "-.")
            lab = f"{c} {t:g}C"
            ax[0, 0].plot(v, [r["delay"] * 1e12 if r["functional"] and r["delay"] else np.nan for r in rs],
                          ls, color=colors.get(c), label=lab)
            ax[0, 1].semilogy(v, [r["istat"] * 1e6 if r["istat"] and r["istat"] > 0 else np.nan for r in rs],
                              ls, color=colors.get(c), label=lab)
            ax[1, 0].plot(v, [r.get("red_hi", np.nan) for r in rs], ls, color=colors.get(c), label=lab)
            ax[1, 0].plot(v, [r.get("red_lo", np.nan) for r in rs], ls, color=colors.get(c))
            bad = [r["vref"] for r in rs if not r["functional"]]
            ax[1, 0].plot(bad, [0.02] * len(bad), "x", color=colors.get(c))
        f = fits.get(c)
        if f:
            ax[0, 1].semilogy(f["vref"], f["pred"] * 1e6, "o", mfc="none", color=colors.get(c),
                              label=f"{c} fit R2={f['r2']:.3f}")
            ax[1, 1].plot(f["vref"], f["rel"] * 100, "o-", color=colors.get(c), label=c)
    ax[0, 0].set(xlabel="VREF (V)", ylabel="stage delay (ps)", title="buffer stage delay (FO1 + 5 fF)")
    ax[0, 1].set(xlabel="VREF (V)", ylabel="static current / load stage (uA)", title="static current (lines) and law fit (o)")
    ax[1, 0].set(xlabel="VREF (V)", ylabel="V", title="reduced-swing high/low (x = not functional)")
    ax[1, 1].set(xlabel="VREF (V)", ylabel="(I - fit)/I (%)", title="law residuals (functional points, 25 C)")
    ax[1, 1].axhline(10, color="k", lw=0.5)
    ax[1, 1].axhline(-10, color="k", lw=0.5)
    for a in ax.flat:
        a.grid(True, alpha=0.3)
        if a.get_legend_handles_labels()[0]:     # no fit: the residual panel stays empty
            a.legend(fontsize=6)
    fig.tight_layout()
    import io
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=80)
    plt.close(fig)
    sim.write_atomic(path, buf.getvalue())


def _floats(text, what):
    try:
        vals = [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise FsError(f"bad {what} list '{text}'") from None
    if not vals:
        raise FsError(f"empty {what} list '{text}'")
    return vals


def _names(text, what) -> list[str]:
    vals = [c.strip() for c in text.split(",") if c.strip()]
    if not vals:
        raise FsError(f"empty {what} list '{text}'")
    return vals


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise FsError(f"vref: {message}")       # one line, exit 2 (cli.py), no usage block


def _grid(a) -> tuple[list[str], list[float], list[float]]:
    """--corner, --temp and --from/--to/--step of --sweep and --law, checked."""
    corners = _names(a.corner, "corner")
    for c in corners:
        sim.check_corner(c)
    temps = _floats(a.temp, "temperature")
    if any(t < -55 or t > 150 for t in temps):
        raise FsError(f"temperatures must be within -55..150 C: '{a.temp}'")
    if not (0 < a.vmin <= a.vmax <= sim.VDD + 1e-9) or a.step <= 0:
        raise FsError("VREF range must satisfy 0 < from <= to <= 1.8 V with step > 0")
    vrefs = list(np.round(np.arange(a.vmin, a.vmax + a.step / 2, a.step), 4))
    return corners, temps, vrefs


def main(argv: list[str]) -> int:
    from .. import corners as K
    ap = _Parser(prog="fractionswing vref", description=__doc__.split("\n")[0])
    ap.add_argument("--sweep", action="store_true", help="run the VREF sweep")
    ap.add_argument("--gen", action="store_true",
                    help="simulate vref_gen at every corner and write the VREF table (--out)")
    ap.add_argument("-o", "--out", default=str(K.TABLE),
                    help="--gen: the table to write (default src/fractionswing/vref.yaml)")
    ap.add_argument("--corner", default="tt,ss,ff", help="comma list of tt,ss,ff")
    ap.add_argument("--temp", default="25", help="comma list of temperatures (C), e.g. --temp=-40,25,125")
    ap.add_argument("--from", dest="vmin", type=float, default=0.9)
    ap.add_argument("--to", dest="vmax", type=float, default=1.8)
    ap.add_argument("--step", type=float, default=0.05)
    ap.add_argument("--plot", default=None,
                    help="PNG path (default build/design/vref_sweep.png, --law: build/design/vref_law.png)")
    ap.add_argument("--schematic", action="store_true",
                    help="--gen: simulate the schematic vref_gen instead of the extracted cell")
    ap.add_argument("--pvt", action="store_true",
                    help="extracted vref_gen over tt/ss/ff/sf/fs x -40/25/125 C x VDD +-10 %%")
    ap.add_argument("--mc", action="store_true", help="extracted vref_gen, Monte Carlo mismatch")
    ap.add_argument("--samples", type=int, default=MC_SAMPLES, help="Monte Carlo samples per condition")
    ap.add_argument("--mc-corner", default=",".join(MC_CONDS),
                    help="conditions for --mc (kit-style names, or 'worst': the PVT point of least margin)")
    ap.add_argument("--report", default=None, help="--pvt/--mc report (Markdown; PNG beside it), e.g. docs/vref.md")
    ap.add_argument("--render", action="store_true",
                    help="with --report: write the --pvt/--mc report again from the last run's data")
    ap.add_argument("--law", action="store_true",
                    help="static-current law on the extracted load stage (dsl_term); --plot for the PNG")
    ap.add_argument("--windows", default=None,
                    help="--pvt/--mc/--render/--law: folder of the saved margins runs that give every "
                         "cell's VREF window (margins_window.pkl, margins_window_vdd.pkl; default build/margins)")
    ap.add_argument("--data", default=None,
                    help="the run's saved data (default build/design/vref_proof.json for --pvt/--mc "
                         "and --render, build/design/law.json for --law)")
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:          # --help
        return int(e.code or 0)
    windows = Path(a.windows) if a.windows else None
    if a.render:
        if not a.report:
            raise FsError("--render needs --report")
        return render_proof(Path(a.report), data=Path(a.data) if a.data else PROOF_DATA, folder=windows)
    if a.pvt or a.mc:
        if a.samples < 2:
            raise FsError("--samples must be at least 2")
        conds = _names(a.mc_corner, "--mc-corner")
        for c in conds:
            if c != "worst":
                K.parse(c)
        wins = load_windows(folder=windows)
        from . import bias
        bias.resolve("extracted")
        return run_proof(a.pvt, a.mc, a.samples, Path(a.report) if a.report else None,
                         windows=wins, conds=conds, data=Path(a.data) if a.data else PROOF_DATA)
    if a.law:
        corners, temps, vrefs = _grid(a)
        t0 = time.time()
        vmin = {}
        try:
            wins = load_windows(folder=windows)
            for c in corners:
                los = [w[(c, 25.0, 1.8)][0] for w in wins.values() if w.get((c, 25.0, 1.8))]
                if los:
                    vmin[c] = max(los)
            print("fit range from the library's functional window at 25 C (margins --set window): "
                  + ", ".join(f"{c} >= {v:.3f} V" for c, v in vmin.items()))
        except FsError as e:
            print(f"no window run ({e}); fit over every point with a split pair")
        res = law_extracted(corners, vrefs, temps, vmin=vmin)
        for c, d in res.items():
            print(law_rows_text(c, d))
        print(law_table(res))
        path = Path(a.plot) if a.plot else sim.BUILD / "vref_law.png"
        law_plot(res, path)
        print(f"plot: {path}\nwall time {time.time() - t0:.1f} s")
        save = Path(a.data) if a.data else sim.BUILD / "law.json"
        sim.write_atomic(save, json.dumps({c: {"rows": d["rows"], "vt": d["vt"]} for c, d in res.items()},
                                          default=float))
        print(f"data: {save}")
        return 0 if all(d["fit"] for d in res.values()) else 1
    if not (a.gen or a.sweep):
        raise FsError("nothing to do: pass --sweep, --gen, --pvt, --mc or --law")
    if a.sweep:                      # checked before --gen spends its simulation
        corners, temps, vrefs = _grid(a)
    if a.gen:
        from . import bias
        vals = bias.write_table(Path(a.out), netlist="schematic" if a.schematic else "extracted")
        for n, v in vals.items():
            print(f"  {n}: VREF {v:.4f} V")
        print(f"wrote {a.out}")
        if not a.sweep:
            return 0
    t0 = time.time()
    res = sweep(corners, vrefs, temps)
    fits = {}
    for c in corners:
        rows = res[c]["rows"]
        print(table(c, rows))
        vt = res[c]["vt"]
        for t in temps:
            w = window(rows, t)
            ch = choose_vref(rows, t)
            print(f"  {c} {t:g}C: functional window "
                  f"{'none' if not w else f'{w[0]:.2f}..{w[1]:.2f} V'}; operating VREF "
                  f"{'none' if ch is None else f'{ch:.2f} V'}")
        f = fit_law(rows, vt["temp"], vt=vt)
        fits[c] = f
        if f:
            print(f"  law {c} {vt['temp']:g}C: I = k (VDD - Vref + Vtn + Vtp)^2, k = {f['k']*1e6:.1f} uA/V^2, "
                  f"fitted Vtn+Vtp = {f['vt_sum']:.3f} V, R^2 = {f['r2']:.4f} over {f['n']} points; "
                  f"devices: Vtn(casc, Vsb=0.5) = {fmt(vt['vtn'], 1, '{:.3f}')} V, "
                  f"Vtp(load) = {fmt(vt['vtp'], 1, '{:.3f}')} V, sum = {fmt(f.get('vt_sum_dev'), 1, '{:.3f}')} V; "
                  f"within 10 % for VREF {', '.join('%.2f..%.2f V' % h for h in f['holds']) or 'nowhere'}")
        else:
            print(f"  law {c}: too few functional points to fit")
    path = Path(a.plot) if a.plot else sim.BUILD / "vref_sweep.png"
    plot(res, path, fits)
    print(f"plot: {path}")
    print(f"wall time {time.time() - t0:.1f} s")
    any_window = any(window(res[c]["rows"]) for c in corners)
    return 0 if any_window else 1


# ======================================================================================
# The static-power law on the EXTRACTED load stage (`fractionswing vref --law`)
# ======================================================================================
# dsl_term (build/pex, R+C) terminates a pair driven by an extracted ls_c2d_x1; dsl_term
# has its own supply (VPWR+VPB), whose current is the load stage's static current:
# "Istat" 4.9 ns after each input edge (mean of both states, as the sweep above) and
# "Idc" at the DC operating point (input low). Fit I = k (VDD - Vref + Vt_sum)^2 as a
# line of sqrt(I) against VREF over the points where the pair is split the right way
# by >= MIN_DIFF in both states; Vtn (cascode at Vsb 0.5 V) and Vtp (load at |Vds| 1.8)
# from the same constant-current probes as the sweep.

LAW_BENCH = """* static-current law on the extracted load stage (dsl_term), $corner
$models
.include $driver
.include $term
VDD vpwr 0 1.8
VDT vdt 0 1.8
VREF vref 0 1.6
VIN in 0 PULSE(0 1.8 0.5n 20p 20p 5n 10n)
XD in a an vref vpwr 0 vpwr 0 ls_c2d_x1
XT a an vref vdt 0 vdt 0 dsl_term
$extra
.control
foreach t $temps
option temp=$$t
foreach v $vrefs
alter VREF dc = $$v
tran 10p 10.4n
meas tran i1 find i(VDT) at=5.4n
meas tran i2 find i(VDT) at=10.4n
meas tran i1e find i(VDT) at=4.4n
meas tran i2e find i(VDT) at=9.4n
let dd = v(a)-v(an)
meas tran a1 find dd at=5.4n
meas tran b1 find dd at=10.4n
meas tran ah find v(a) at=5.4n
echo "@@ kind=law temp=$$t vref=$$v i1=$$&i1 i2=$$&i2 i1e=$$&i1e i2e=$$&i2e a1=$$&a1 b1=$$&b1 ah=$$&ah"
op
echo "@@ kind=lawdc temp=$$t vref=$$v idc=$$&i(VDT)"
end
end
$post
.endc
.end
"""


def law_deck(corner: str, vrefs, temps, term: Path, driver: Path, cells: Path, sizes: dict) -> str:
    from string import Template
    s = sizes
    cw_ = float(s["casc_n"]["w"]) * int(s["casc_n"].get("nf", 1))
    lw_ = float(s["load_p"]["w"]) * int(s["load_p"].get("nf", 1))
    fit_temp = 25 if 25 in temps else temps[0]
    post = (THRESH_POST.replace("$fit_temp", str(fit_temp))
            .replace("@casc_w@", f"{cw_:g}").replace("@casc_l@", f"{s['casc_n']['l']:g}")
            .replace("@load_w@", f"{lw_:g}").replace("@load_l@", f"{s['load_p']['l']:g}"))
    extra = THRESH_EXTRA.replace("LOADMODEL", s["load_p"]["model"])
    extra = extra.replace("{casc_w}", f"{s['casc_n']['w']:g}").replace("{casc_l}", f"{s['casc_n']['l']:g}") \
        .replace("{casc_nf}", str(s["casc_n"].get("nf", 1))).replace("{load_w}", f"{s['load_p']['w']:g}") \
        .replace("{load_l}", f"{s['load_p']['l']:g}").replace("{load_nf}", str(s["load_p"].get("nf", 1)))
    return Template(LAW_BENCH).substitute(
        corner=corner, models=sim.models(corner), driver=driver, term=term, cells=cells, extra=extra,
        temps=" ".join(str(t) for t in temps), vrefs=" ".join(f"{v:.4g}" for v in vrefs), post=post)


def law_rows(row: dict) -> dict:
    out = {"temp": row["temp"], "vref": row["vref"]}
    i = [_f(row, k) for k in ("i1", "i2", "i1e", "i2e")]
    out["istat"] = -(i[0] + i[1]) / 2 if None not in i else None
    out["settled"] = None not in i and abs((i[2] + i[3]) - (i[0] + i[1])) <= \
        SETTLE_TOL * max(abs(i[0] + i[1]), 1e-12)
    idc = _f(row, "idc")
    out["idc"] = -idc if idc is not None else None
    a, b = _f(row, "a1"), _f(row, "b1")
    out["split"] = (a, b)
    out["functional"] = a is not None and b is not None and a >= MIN_DIFF and b <= -MIN_DIFF \
        and out["istat"] is not None and out["istat"] > 0
    out["why"] = "ok" if out["functional"] else "pair-split"
    out["red_hi"] = _f(row, "ah")
    return out


def law_extracted(corners=("tt", "ss", "ff"), vrefs=None, temps=(25,), tag="law",
                  vmin: dict | None = None, work: Path | None = None) -> dict:
    """{corner: {"rows", "vt", "fit"}} on the extracted dsl_term (and ls_c2d_x1), in a
    folder of this run's own (as sweep)."""
    from ..flows import sim as fsim
    from . import bias
    vrefs = list(vrefs if vrefs is not None else np.round(np.arange(1.0, 1.8001, 0.05), 3))
    for c in corners:
        sim.check_corner(c)
    sizes = sim.load_sizes()
    term = fsim.pex_netlist("dsl_term")
    driver = fsim.pex_netlist("ls_c2d_x1")
    with sim.run_dir(tag, work) as wd:
        cells = wd / "cells.spice"
        sim.write_atomic(cells, sim.render_lib(sizes))
        jobs = [(law_deck(c, vrefs, list(temps), term, driver, cells, sizes), wd, f"law_{c}")
                for c in corners]
        got = bias.run_jobs(jobs)
    res = {}
    for c, rows in zip(corners, got):
        vt = next((r for r in rows if r.get("kind") == "vt"), {})
        vtn = _f(vt, "vgn") - 0.5 if _f(vt, "vgn") is not None else None
        vtp = _f(vt, "vgp") - 1.8 if _f(vt, "vgp") is not None else None
        dc = {(r["temp"], r["vref"]): r["idc"] for r in rows if r.get("kind") == "lawdc"}
        rs = [law_rows({**r, "idc": dc.get((r["temp"], r["vref"]))}) for r in rows if r.get("kind") == "law"]
        lo = (vmin or {}).get(c)
        if lo is not None:           # below the library's functional window: not a working stage
            for r in rs:
                if r["vref"] < lo - 1e-9 and r["functional"]:
                    r["functional"], r["why"] = False, "below-window"
        t0 = 25 if 25 in temps else temps[0]
        vtd = {"vtn": vtn, "vtp": vtp, "temp": t0}
        res[c] = {"rows": rs, "vt": vtd, "fit": fit_law(rs, t0, vt=vtd),
                  "fits": {t: fit_law(rs, t, vt=vtd if t == t0 else None) for t in temps}}
    return res


def law_table(res) -> str:
    L = ["| corner | T (C) | k (uA/V^2) | fitted Vtn+Vtp (V) | R^2 | devices at 25 C: Vtn(casc, Vsb 0.5) + "
         "Vtp(load) | within 10 % | points |", "|---|---|---|---|---|---|---|---|"]
    for c, d in res.items():
        vt = d["vt"]
        for t, f in d["fits"].items():
            if not f:
                L.append(f"| {c} | {t:g} | - | - | - | - | no fit (fewer than 3 functional points) | 0 |")
                continue
            dev = (f"{vt['vtn']:.3f} {vt['vtp']:+.3f} = {vt['vtn'] + vt['vtp']:+.3f}"
                   if t == vt["temp"] and vt["vtn"] is not None and vt["vtp"] is not None else "")
            L.append(f"| {c} | {t:g} | {f['k'] * 1e6:.0f} | {f['vt_sum']:+.3f} | {f['r2']:.4f} | {dev} | "
                     + (", ".join("%.2f..%.2f V" % h for h in f["holds"]) or "nowhere") + f" | {f['n']} |")
    return "\n".join(L)


def law_plot(res, path: Path) -> None:
    import io
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(10, 3.8))
    colors = {"tt": "C0", "ss": "C3", "ff": "C2"}
    styles = {-40: ":", 25: "-", 125: "--"}
    for c, d in res.items():
        for t, f in d["fits"].items():
            rs = [r for r in d["rows"] if r["temp"] == t]
            v = np.array([r["vref"] for r in rs])
            ls = styles.get(int(t), "-.")
            if int(t) == 25:
                ax[0].semilogy(v, [r["istat"] * 1e6 if r["istat"] and r["istat"] > 0 else np.nan for r in rs],
                               "-", color=colors.get(c), label=f"{c} Istat")
                ax[0].semilogy(v, [r["idc"] * 1e6 if r["idc"] and r["idc"] > 0 else np.nan for r in rs],
                               ":", color=colors.get(c), label=f"{c} Idc")
                if f:
                    pred = f["k"] * np.clip(sim.VDD - v + f["vt_sum"], 0, None) ** 2
                    ax[0].semilogy(v, np.where(pred > 0, pred * 1e6, np.nan), "--", color=colors.get(c),
                                   lw=0.8, label=f"{c} law fit")
            if f:
                rel = [(r["istat"] - f["k"] * max(sim.VDD - r["vref"] + f["vt_sum"], 0) ** 2) / r["istat"] * 100
                       if r["istat"] and r["istat"] > 0 else np.nan for r in rs]
                mk = ["o" if r["functional"] else "x" for r in rs]
                ax[1].plot(v, rel, ls, color=colors.get(c), label=f"{c} {t:g} C")
                for x, y, m in zip(v, rel, mk):
                    ax[1].plot(x, y, m, color=colors.get(c), ms=3)
    ax[0].set(xlabel="VREF (V)", ylabel="uA", title="extracted dsl_term at 25 C: static current and law")
    ax[1].set(xlabel="VREF (V)", ylabel="(I - fit)/I (%)",
              title="residuals of each temperature's own fit (o fitted, x not)")
    ax[1].set_ylim(-100, 100)
    for y in (-10, 10):
        ax[1].axhline(y, color="k", lw=0.5)
    for a in ax:
        a.grid(True, alpha=0.3)
        if a.get_legend_handles_labels()[0]:
            a.legend(fontsize=5, ncol=2)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=80)
    plt.close(fig)
    sim.write_atomic(path, buf.getvalue())


# ======================================================================================
# vref_gen proof on the extracted cell (`fractionswing vref --pvt --mc`)
# ======================================================================================
PVT_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PVT_TEMPS = (-40, 25, 125)
PVT_VDDS = (1.62, 1.80, 1.98)           # VDD -10 %, nominal, +10 %
MC_CONDS = ("tt_025C_1v80", "worst")     # "worst": the PVT point of least window margin
MC_SAMPLES = 200
PROOF_DATA = sim.BUILD / "vref_proof.json"   # the last --pvt/--mc run, read by --render


def cell_windows(m) -> dict:
    """{cell: {(process, temp, vdd): (lo, hi, lo_at_sweep_end, hi_at_sweep_end)}}: per cell, the
    run of VREF values where that cell is functional (function against its Verilog
    model) that holds vref_gen's VREF, at every condition of a margins run's window phase
    (flows/margins.py: set 'window' at nominal VDD, 'window_vdd' at VDD -10/+10 %)."""
    from .. import corners as K
    by = {}
    wconds = {p.cond for p in m.window}
    for p in m.window + m.grid:
        c = K.parse(p.cond)
        if p.cond not in wconds:
            continue
        by.setdefault((c["process"], c["temp"], c["vdd"], p.cond), []).append(p)
    out = {}
    for (proc, temp, vdd, cond), pts in by.items():
        pts.sort(key=lambda p: p.vref)
        vr = m.vnom[cond]
        key = (proc, temp, round(vdd, 2))
        for cell in m.cells:
            ok = [not p.results[cell].mismatches for p in pts if cell in p.results]
            if len(ok) != len(pts) or not any(ok):
                out.setdefault(cell, {})[key] = None
                continue
            i = int(np.argmin([abs(p.vref - vr) for p in pts]))
            if not ok[i]:
                i = min((j for j in range(len(pts)) if ok[j]), key=lambda j: abs(pts[j].vref - vr))
            lo = hi = i
            while lo > 0 and ok[lo - 1]:
                lo -= 1
            while hi < len(pts) - 1 and ok[hi + 1]:
                hi += 1
            out.setdefault(cell, {})[key] = (pts[lo].vref, pts[hi].vref, lo == 0, hi == len(pts) - 1)
    return out


def load_windows(sets=("window", "window_vdd"), folder: Path | None = None) -> dict:
    """Every cell's windows from the saved margins runs (in `folder`, default
    build/margins): 'window' (nominal VDD) is required, 'window_vdd' (VDD -10 %, +10 %)
    is used when it has been run."""
    import pickle
    from ..flows import margins
    out = {}
    for i, name in enumerate(sets):
        try:
            if folder is None:
                m = margins.load(name)
            else:                    # margins.load reads build/margins only
                f = Path(folder) / f"margins_{name}.pkl"
                if not f.is_file():
                    raise FsError(f"no saved margins run {f}")
                m = pickle.loads(f.read_bytes())
        except FsError:
            if i == 0:
                raise
            continue
        for cell, w in cell_windows(m).items():
            out.setdefault(cell, {}).update(w)
    return out


def window_at(wins: dict, proc: str, temp: float, vdd: float):
    """(window, measured at this VDD?): the window at (proc, temp, vdd), or the nominal-VDD
    one at (proc, temp) when that VDD was not swept (None when neither exists)."""
    k = (proc, float(temp), round(vdd, 2))
    if k in wins:
        return wins[k], True
    return wins.get((proc, float(temp), 1.8)), False


def margin(v: float, win) -> float:
    """Distance (V) of v inside a window (lo, hi, lo_at_end, hi_at_end): negative outside.
    A lower edge at the end of the sweep counts as that value (the true edge is lower: the
    margin is then a lower bound). An upper edge at the end of the sweep is no limit: the
    cell still worked at the highest VREF swept (VDD or vref_gen's +15 %), and above the
    window nothing fails, the stage only slows (docs/design.md section 3). No window, or a
    VREF that is not a number: -inf."""
    if win is None or not math.isfinite(v):
        return float("-inf")
    lo, hi, _lo_end, hi_end = win
    return v - lo if hi_end else min(v - lo, hi - v)


def check_pvt(pvt: dict, windows: dict) -> list[dict]:
    """Every (process, temp, vdd) VREF against every cell's window at (process, temp).
    Rows sorted worst first."""
    rows = []
    for (proc, temp, vdd), v in pvt.items():
        for cell, wins in windows.items():
            w, exact = window_at(wins, proc, temp, vdd)
            rows.append({"process": proc, "temp": temp, "vdd": vdd, "vref": v, "cell": cell,
                         "window": w, "exact": exact, "margin": margin(v, w)})
    rows.sort(key=lambda r: r["margin"])
    return rows


def mc_stats(samples: dict) -> dict:
    v = np.array(list(samples.values()))
    return {"n": len(v), "mean": float(v.mean()), "sigma": float(v.std(ddof=1)) if len(v) > 1 else 0.0,
            "min": float(v.min()), "max": float(v.max())}


def check_mc(cond: str, samples: dict, windows: dict, nominal: float | None = None) -> list[dict]:
    """Monte Carlo samples at a condition against every cell's window there (nominal-VDD
    windows at the condition's process and temperature)."""
    from .. import corners as K
    c = K.parse(cond)
    st = mc_stats(samples)
    out = []
    for cell, wins in windows.items():
        w, exact = window_at(wins, c["process"], c["temp"], c["vdd"])
        worst = min(samples.values(), key=lambda v: margin(v, w))
        m = margin(worst, w)
        n_out = sum(margin(v, w) < 0 for v in samples.values())
        sig = margin(st["mean"], w) / st["sigma"] if w and st["sigma"] > 0 else None
        out.append({"cond": cond, "cell": cell, "window": w, "exact": exact, "worst": worst, "margin": m,
                    "outside": n_out, "sigmas": sig, **st})
    return out


def proof_plot(pvt: dict, mc: dict, windows: dict, path: Path, samples: int = MC_SAMPLES) -> None:
    import io
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(11, 3.8))
    procs = list(PVT_PROCESSES)
    xs, labels = [], []
    for i, p in enumerate(procs):
        for j, t in enumerate(PVT_TEMPS):
            x = i * 4 + j
            xs.append(x)
            labels.append(f"{p}\n{t}")
            for vdd, mk in zip(PVT_VDDS, ("v", "o", "^")):
                v = pvt.get((p, float(t), vdd))
                if v is not None:
                    ax[0].plot(x, v, mk, color="C0", ms=4)
            k = (p, float(t), 1.8)
            los = [w[k][0] for w in windows.values() if w.get(k)]
            his = [w[k][1] for w in windows.values() if w.get(k) and not w[k][3]]
            if los:
                ax[0].plot([x - 0.4, x + 0.4], [max(los)] * 2, "r-", lw=1.5)
            if his:
                ax[0].plot([x - 0.4, x + 0.4], [min(his)] * 2, "r--", lw=1)
    ax[0].set_xticks(xs)
    ax[0].set_xticklabels(labels, fontsize=6)
    ax[0].set(ylabel="VREF (V)", title="extracted vref_gen at VDD -10 % (v), 1.8 V (o), +10 % (^)\n"
              "red: tightest cell window at 1.8 V (low edge)")
    ax[0].title.set_fontsize(8)
    for k, (cond, s) in enumerate(mc.items()):
        ax[1].hist(list(s.values()), bins=25, alpha=0.6, label=cond)
    ax[1].set(xlabel="VREF (V)", ylabel="samples", title=f"Monte Carlo mismatch ({samples} samples per condition)")
    if mc:
        ax[1].legend(fontsize=7)
    for a in ax:
        a.grid(True, alpha=0.3)
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=80)
    plt.close(fig)
    sim.write_atomic(path, buf.getvalue())


def _win(w):
    if w is None:
        return "none"
    return f"{'<=' if w[2] else ''}{w[0]:.3f}..{'>=' if w[3] else ''}{w[1]:.3f}"


def proof_report(pvt: dict, mc: dict, windows: dict, sch_pvt: dict | None, png: Path | None,
                 seconds: dict, samples: int = MC_SAMPLES) -> str:
    L = ["# vref_gen: VREF over process, temperature, supply and mismatch",
         "",
         "Written by `fractionswing vref --pvt --mc --report docs/vref.md` (design/vref.py). "
         "Netlist: the **extracted** vref_gen (`fractionswing pex vref_gen`, Magic R+C, "
         "build/pex/vref_gen.spice), unloaded, DC operating point (the cells it feeds take only "
         "gate current). Windows: each cell's functional VREF window (function against its "
         "Verilog model in the sign-off bench of flows/sim.py, extracted cells) from "
         "`fractionswing margins --set window` at nominal VDD 1.8 V, every process and "
         "temperature, VREF stepped over vref_gen's value x (1 + "
         "(-0.30, -0.20, -0.10, -0.05, 0, +0.05, +0.10, +0.15)) up to VDD; `<=`/`>=` mark an "
         "edge at the end of that sweep (the window reaches at least that far). A lower edge "
         "at the sweep's end is taken as the edge (the margin is then a lower bound); an upper "
         "edge at the sweep's end is no limit (nothing failed up to VDD or +15 %). "
         "Margin = distance of VREF inside the window, the smallest over all cells.", ""]
    if png:
        L += [f"![vref_gen over PVT and mismatch]({png.name})", ""]
    if pvt:
        rows = check_pvt(pvt, windows)
        bad = [r for r in rows if r["margin"] < 0]
        vs = list(pvt.values())
        ex = [r for r in rows if r["exact"]]
        ind = [r for r in rows if not r["exact"]]
        L += ["## Process x temperature x supply (45 points)", "",
              f"VREF {min(vs):.4f} .. {max(vs):.4f} V over all points. "
              + (f"**{len(bad)} (point, cell) pairs outside a window.** " if bad else
                 "Every point inside every cell's window. ")
              + (f"Smallest margin where the window was measured: {ex[0]['margin'] * 1e3:.0f} mV "
                 f"({ex[0]['cell']} at {ex[0]['process']} {ex[0]['temp']:g} C {ex[0]['vdd']:.2f} V)" if ex else "")
              + (f"; against the 1.80 V window at another VDD (*): {ind[0]['margin'] * 1e3:.0f} mV "
                 f"({ind[0]['cell']} at {ind[0]['process']} {ind[0]['temp']:g} C {ind[0]['vdd']:.2f} V)." if ind else "."),
              ""]
        L += ["| process | T (C) | VREF at 1.62 / 1.80 / 1.98 V | schematic at 1.80 V | "
              "at 1.80 V: least margin (mV), cell, window | at 1.62 V against the 1.80 V window (mV) (*) |",
              "|---|---|---|---|---|---|"]
        for p in PVT_PROCESSES:
            for t in PVT_TEMPS:
                v3 = [pvt.get((p, float(t), d)) for d in PVT_VDDS]
                rr = [r for r in rows if r["process"] == p and r["temp"] == float(t)]
                if None in v3 or not rr:
                    continue
                nom = [r for r in rr if abs(r["vdd"] - 1.8) < 1e-6]
                low = [r for r in rr if abs(r["vdd"] - PVT_VDDS[0]) < 1e-6]
                w = nom[0] if nom else None
                sv = sch_pvt.get((p, float(t), 1.8)) if sch_pvt else None
                L.append(f"| {p} | {t} | {' / '.join(f'{v:.4f}' for v in v3)} | "
                         f"{'-' if sv is None else f'{sv:.4f}'} | "
                         + (f"{w['margin'] * 1e3:.0f}, {w['cell']}, {_win(w['window'])}" if w else "-")
                         + f" | {low[0]['margin'] * 1e3:.0f}{'' if low[0]['exact'] else ' (*)'} |" if low else " | - |")
        if any(not r["exact"] for r in rows):
            # how far VREF follows VDD, from this run's points (1.62 V against 1.80 V)
            lo, nom = PVT_VDDS[0], 1.8
            drops = [pvt[(pp, tt, nom)] - pvt[(pp, tt, vd)] for (pp, tt, vd) in pvt
                     if abs(vd - lo) < 1e-6 and (pp, tt, nom) in pvt]
            slope = [d / (nom - lo) for d in drops] or [float("nan")]
            drops = drops or [float("nan")]
            L += ["", "(*) the window was measured at 1.80 V only (`fractionswing margins --set window_vdd` "
                  "would sweep it at 1.62 and 1.98 V; not run here). VREF follows VDD: at "
                  f"{lo:.2f} V it sits {min(drops) * 1e3:.0f}..{max(drops) * 1e3:.0f} mV lower than at "
                  f"1.80 V in this run (slope {min(slope):.2f}..{max(slope):.2f}), so the 1.80 V "
                  "window's lower edge is too strict a reference there (the PMOS the cascode "
                  "overcomes is weaker at the lower supply). The measured function at 1.62 and 1.98 V "
                  "is the full margins run's (`make margins`, docs/margins.md)."]
        L += ["", "Windows per cell (V):", "",
              "| process | T (C) | VDD (V) | " + " | ".join(windows) + " |",
              "|---|---|---|" + "---|" * len(windows)]
        for p in PVT_PROCESSES:
            for t in PVT_TEMPS:
                for vdd in PVT_VDDS:
                    if any((p, float(t), vdd) in w for w in windows.values()):
                        L.append(f"| {p} | {t} | {vdd:.2f} | "
                                 + " | ".join(_win(w.get((p, float(t), vdd))) for w in windows.values()) + " |")
        L.append("")
    if mc:
        L += [f"## Monte Carlo mismatch ({samples} samples per condition)", "",
              "The kit's mismatch models (`<process>_mm`; every device instance, the xhigh_po "
              "segments and both transistors, draws its own mismatch), sample k = `setseed k; "
              "mc_source` as flows/margins.py draws them, at tt_025C_1v80 and at the 1.80 V PVT point "
              "of least window margin (a condition whose window was measured).", "",
              "| condition | mean (V) | sigma (mV) | min .. max (V) | tightest cell: window | "
              "worst-sample margin (mV) | margin of the mean / sigma | samples outside (all cells) |",
              "|---|---|---|---|---|---|---|---|"]
        for cond, s in mc.items():
            rr = sorted(check_mc(cond, s, windows), key=lambda r: r["margin"])
            r = rr[0]
            sg = "-" if r["sigmas"] is None else f"{r['sigmas']:.0f}"
            L.append(f"| {cond} | {r['mean']:.4f} | {r['sigma'] * 1e3:.2f} | {r['min']:.4f} .. {r['max']:.4f} | "
                     f"{r['cell']}: {_win(r['window'])} | {r['margin'] * 1e3:.0f} | "
                     f"{sg} | "
                     f"{sum(x['outside'] for x in rr)} |")
        L.append("")
    L += ["## Run time", "", ", ".join(f"{k} {v:.0f} s" for k, v in seconds.items()) +
          f" ({bias_jobs()} ngspice sessions at once).", ""]
    return "\n".join(L)


def bias_jobs() -> int:
    from . import bias
    return bias.JOBS


def run_proof(pvt=True, mc=True, samples=MC_SAMPLES, report: Path | None = None,
              windows: dict | None = None, conds=MC_CONDS, data: Path | None = None) -> int:
    from . import bias
    from .. import corners as K
    windows = windows if windows is not None else load_windows()
    seconds, pvt_res, sch, mc_res = {}, {}, None, {}
    if pvt:
        t0 = time.time()
        pvt_res = bias.gen_dc(PVT_PROCESSES, PVT_TEMPS, vdds=PVT_VDDS, netlist=bias.PEX, tag="vref_pvt")
        seconds["PVT extracted"] = time.time() - t0
        t0 = time.time()
        sch = bias.gen_dc(PVT_PROCESSES, PVT_TEMPS, vdds=(1.8,), tag="vref_pvt_sch")
        seconds["PVT schematic"] = time.time() - t0
    if mc:
        if "worst" in conds:
            if not pvt_res:
                raise FsError("Monte Carlo at 'worst' needs --pvt (the worst PVT point)")
            r = next(r for r in check_pvt(pvt_res, windows) if r["exact"])
            worst = K.name_of(r["process"], r["temp"], r["vdd"])
            print(f"worst PVT point (window measured there): {worst}, {r['cell']}, margin "
                  f"{r['margin'] * 1e3:.0f} mV; Monte Carlo there")
            conds = [worst if c == "worst" else c for c in conds]
            conds = list(dict.fromkeys(conds))
        for cond in conds:
            t0 = time.time()
            mc_res[cond] = bias.gen_mc(cond, range(1, samples + 1), tag="vref_mc")
            seconds[f"MC {cond}"] = time.time() - t0
    sim.write_atomic(data or PROOF_DATA, json.dumps(
        {"pvt": [[*k, v] for k, v in pvt_res.items()], "sch": [[*k, v] for k, v in (sch or {}).items()],
         "mc": mc_res, "seconds": seconds}))
    bad = 0
    if pvt_res:
        rows = check_pvt(pvt_res, windows)
        bad += sum(r["margin"] < 0 for r in rows)
        print(f"PVT: VREF {min(pvt_res.values()):.4f}..{max(pvt_res.values()):.4f} V; smallest margin "
              f"{rows[0]['margin'] * 1e3:.0f} mV ({rows[0]['cell']} {rows[0]['process']} {rows[0]['temp']:g} C "
              f"{rows[0]['vdd']:.2f} V)")
    for cond, s in mc_res.items():
        rr = sorted(check_mc(cond, s, windows), key=lambda r: r["margin"])
        bad += sum(r["outside"] for r in rr)
        print(f"MC {cond}: mean {rr[0]['mean']:.4f} V sigma {rr[0]['sigma'] * 1e3:.2f} mV worst margin "
              f"{rr[0]['margin'] * 1e3:.0f} mV ({rr[0]['cell']}), {sum(r['outside'] for r in rr)} outside")
    if report:
        report = Path(report)
        png = report.with_suffix(".png")
        proof_plot(pvt_res, mc_res, windows, png, samples)
        sim.write_atomic(report, proof_report(pvt_res, mc_res, windows, sch, png, seconds, samples))
        print(f"wrote {report} and {png}")
    return 1 if bad else 0


def law_rows_text(c, d) -> str:
    L = [f"corner {c} (extracted dsl_term): T VREF Istat(uA) Idc(uA) split+ split- functional"]
    for r in d["rows"]:
        a, b = r["split"]
        L.append(f"  {r['temp']:5.0f} {r['vref']:5.2f} {fmt(r['istat'], 1e6, '{:.3f}'):>8} "
                 f"{fmt(r['idc'], 1e6, '{:.4f}'):>9} {fmt(a, 1, '{:.3f}'):>6} {fmt(b, 1, '{:.3f}'):>6} "
                 f"{'yes' if r['functional'] else 'no'}")
    return "\n".join(L)


def render_proof(report: Path, data: Path | None = None, folder: Path | None = None) -> int:
    """docs/vref.md again from the saved data of the last --pvt/--mc run (`data`,
    default build/design/vref_proof.json), windows from `folder` as load_windows()."""
    f = data or PROOF_DATA
    if not f.is_file():
        raise FsError(f"no saved proof run {f} (run `fractionswing vref --pvt --mc`)")
    d = json.loads(f.read_text())
    pvt = {(p, float(t), float(v)): x for p, t, v, x in d["pvt"]}
    sch = {(p, float(t), float(v)): x for p, t, v, x in d["sch"]}
    mc = {c: {int(k): v for k, v in s.items()} for c, s in d["mc"].items()}
    samples = max((len(s) for s in mc.values()), default=MC_SAMPLES)
    windows = load_windows(folder=folder)
    png = report.with_suffix(".png")
    proof_plot(pvt, mc, windows, png, samples)
    sim.write_atomic(report, proof_report(pvt, mc, windows, sch, png, d["seconds"], samples))
    print(f"wrote {report} and {png}")
    return 0
