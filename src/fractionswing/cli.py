"""The `fractionswing` command. Each sub-command imports its flow lazily so that
one missing tool does not break the others."""
import sys
import click

from .errors import FsError


@click.group()
def cli():
    """Double-height DSL standard cells for SKY130."""
    from .tech.sky130 import check_pdk
    check_pdk()             # every command, before any flow reads the kit


@cli.command()
@click.option("-j", "--jobs", default=0, help="parallel jobs (default: all cores)")
@click.option("--placements", default=None, metavar="N",
              help="route at most N placements for a cell with no committed plan (in cells/plans, "
                   "or the folder FS_PLANS names; default: PLACEMENTS in cells/generator.py); "
                   "a described cell without one is searched only when N is given")
@click.argument("cells", nargs=-1)
def cells(jobs, placements, cells):
    """Build every cell (or CELLS): GDS, then .mag through Magic."""
    from .flows import build
    build.build_many(cells or None, jobs=jobs or None,
                     placements=build.placement_count(placements))


@cli.command()
@click.option("--placements", default=None, metavar="N",
              help="route at most N placements for a cell with no committed plan (in cells/plans, "
                   "or the folder FS_PLANS names; default: PLACEMENTS in cells/generator.py); "
                   "a described cell without one is searched only when N is given")
@click.argument("cell")
def build(placements, cell):
    """Build one cell's views under build/: GDS, .mag, PNG, CDL, LEF."""
    from .flows import build as b
    b.build_many([cell], jobs=1, placements=b.placement_count(placements))
    b.views(cell)
    from . import ROOT
    v = ROOT / "verilog" / f"{cell}.v"
    click.echo(f"{cell}: build/gds, build/mag, build/png, build/cdl, build/lef"
               + (f"; Verilog model verilog/{cell}.v" if v.is_file() else "; no Verilog model (bias cell)"))


@cli.command()
@click.option("-j", "--jobs", default=0, help="parallel jobs (default: all cores)")
@click.argument("cells", nargs=-1)
def drc(jobs, cells):
    """Magic and KLayout DRC of each cell between taps and of abutment arrays."""
    from .flows import drc as d
    sys.exit(d.main(list(cells), jobs))


@cli.command()
@click.option("-o", "--outdir", default=None, help="output folder (default: verilog/)")
@click.argument("cells", nargs=-1)
def verilog(outdir, cells):
    """Verilog models verilog/<cell>.v from each cell's description (PINS, FUNCTION)."""
    from .flows import verilog as v
    sys.exit(v.main(list(cells), outdir))


@cli.command()
@click.option("-o", "--outdir", default=None, help="output folder (default: lef/)")
@click.argument("cells", nargs=-1)
def lef(outdir, cells):
    """LEF abstracts (and the SITE's tech LEF) from the built layout."""
    from .flows import lef as l
    sys.exit(l.main(list(cells), outdir))


@cli.command()
@click.option("-j", "--jobs", default=0, help="parallel jobs (default: all cores)")
@click.argument("cells", nargs=-1)
def lvs(jobs, cells):
    """Netgen LVS of each cell's extraction against its hand-drawn schematic."""
    from .flows import lvs as m
    sys.exit(m.main(list(cells), jobs))


@cli.command()
@click.option("-j", "--jobs", default=0, help="parallel jobs (default: all cores)")
@click.argument("cells", nargs=-1)
def pex(jobs, cells):
    """Magic R+C (build/pex) and C-only (build/pexc) extraction of each cell."""
    from .flows import pex as m
    sys.exit(m.main(list(cells), jobs))


@cli.command()
@click.option("--corner", default="tt,ss", show_default=True,
              help="comma-separated corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 (or tt, ss, ff)")
@click.argument("cells", nargs=-1)
def sim(corner, cells):
    """Function (vs the Verilog models) and swing of each cell on extracted R+C netlists."""
    from .flows import sim as s
    sys.exit(s.main(list(cells), corner))


@cli.command()
@click.option("--set", "set_name", default="full", show_default=True,
              help="full (the issue-14 sweep) or ci (the reduced set)")
@click.option("--report", default=None,
              help="Markdown report (default build/margins/margins_<set>.md); PNG beside it")
@click.option("-j", "--jobs", default=3, show_default=True, help="ngspice sessions at once")
@click.option("--render", is_flag=True, help="write the report again from the saved run (no simulation)")
@click.argument("cells", nargs=-1)
def margins(set_name, report, jobs, render, cells):
    """Every cell over process, temperature, VDD, VREF and mismatch (issue 14)."""
    from .flows import margins as m
    sys.exit(m.main(list(cells), set_name, report, jobs, render))


@cli.command()
@click.option("--corner", required=True,
              help="a sign-off corner (tt_025C_1v80 ...; tt, ss, ff), a comma list, 'all' "
                   "(sign-off) or 'extra' (corners.EXTRA); several need --outdir")
@click.option("--data", "data_file", default=None,
              help="render from this characterization JSON (no simulation)")
@click.option("-o", "--outdir", default=None, help="write <outdir>/<p>/*.lib and *.char.json")
@click.option("--fresh", is_flag=True, help="re-characterize even if build/char is current")
def liberty(corner, data_file, outdir, fresh):
    """Liberty of a corner to stdout (progress on stderr); characterizes if needed."""
    from .flows import liberty as lb
    from . import corners as K
    names = [c.strip() for c in corner.split(",") if c.strip()]
    if names == ["all"]:                 # every sign-off corner
        names = list(K.CORNERS)
    elif names == ["extra"]:             # the corners characterized on request
        names = list(K.EXTRA)
    sys.exit(lb.main([K.library(c) if c in K.ALIASES else c for c in names], data_file,
                     outdir, fresh))


@cli.command()
@click.option("--corner", default="tt,ss", show_default=True,
              help="comma-separated corners (tt, ss, ff or full names)")
def pathcheck(corner):
    """OpenSTA on the committed Liberty vs ngspice of the same extracted DSL path
    (delays of both histories, power at 100 MHz and 1 GHz); prints every figure."""
    from .flows import pathcheck as pc
    from . import corners as K
    sys.exit(pc.main([K.library(c) for c in corner.split(",") if c.strip()]))


@cli.command()
@click.option("--corner", default="tt,ss,ff", show_default=True, help="comma-separated corners (tt, ss, ff or full names)")
@click.option("--wire", default="0,5", show_default=True, help="comma-separated wire capacitance per leg, fF")
@click.option("--report", "report_path", default=None, help="write this Markdown page (and docs/img/compare_<corner>.png)")
@click.argument("cells", nargs=-1)
def compare(corner, wire, report_path, cells):
    """Each DSL cell against its kit counterpart (and CVSL), all extracted R+C."""
    from .flows import compare as c
    sys.exit(c.main(list(cells), corner, wire, report_path))


@cli.command()
@click.option("-o", "--outdir", default=None, help="output folder (default: docs/cells/)")
@click.argument("cells", nargs=-1)
def datasheet(outdir, cells):
    """Markdown datasheet and layout picture of each cell from the committed Liberty."""
    from .flows import datasheet as ds
    sys.exit(ds.main(list(cells), outdir))


@cli.command()
@click.option("--lib-dir", default=None,
              help="folder with our Liberty as <p>/fractionswing__<corner>.lib (default: lib/)")
@click.option("--netlist", "netlist_only", is_flag=True,
              help="only regenerate block/<design>/<design>.v from its design.yaml")
@click.option("--picture", default=None, help="copy each routed picture here as block_<design>.png")
@click.argument("design", required=False)
def block(lib_dir, netlist_only, picture, design):
    """Place, route and check a block/<design>/ folder (default: every design)."""
    from .flows import block as b
    sys.exit(b.main(design, lib_dir, netlist_only, picture))


@cli.command()
@click.option("-o", "--outdir", default="cdl", help="output folder (default: cdl/)")
@click.argument("cells", nargs=-1)
def cdl(outdir, cells):
    """CDL of each cell, netlisted by xschem from its hand-drawn schematic."""
    from .flows import cdl as c
    sys.exit(c.main(list(cells), outdir))


@cli.command()
@click.argument("cells", nargs=-1)
def audit(cells):
    """List every node held by a single contact or via; non-zero exit if any."""
    from .flows import audit as a
    sys.exit(a.main(list(cells)))


@cli.command(context_settings={"ignore_unknown_options": True, "allow_extra_args": True})
@click.pass_context
def vref(ctx):
    """VREF sweep and static-current law (see `fractionswing vref --help`)."""
    from .design import vref as v
    sys.exit(v.main(ctx.args))


@cli.command()
@click.option("--release", is_flag=True, help="exit non-zero while the list holds a row")
def unmet(release):
    """Print the unmet list (docs/unmet.md)."""
    from . import unmet as u
    sys.exit(u.main(release))


def main():
    try:
        cli.main(standalone_mode=False)
    except FsError as e:
        click.echo(f"error: {e}", err=True)
        sys.exit(2)
    except click.exceptions.Abort:
        sys.exit(130)
    except click.ClickException as e:
        e.show()
        sys.exit(e.exit_code)
if __name__ == "__main__":
    main()
