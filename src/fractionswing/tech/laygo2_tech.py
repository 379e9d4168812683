"""Our laygo2 technology for sky130A: layer map, placement grid on our SITE,
routing grids on the hd track grid, and UserDefinedTemplates for transistors and
contact/via pairs.

laygo2 0.6.9's own GDS and Magic exporters are not used (wrong units, see
../shared/notes/toolchain.md): designs are written by walking their items with
gdstk (flows/build.py). Units are integer nanometres throughout.
"""
import numpy as np
from laygo2.object import database, grid, physical, template

from . import template as T
from .sky130 import LAYERS, CELL_H, SITE_W, LI_TRACK_X0, LI_TRACK_PX, LI_TRACK_Y0, LI_TRACK_PY

# laygo2 layers are [name, purpose]; GDS numbers come from sky130.LAYERS / pin map.
PURPOSES = {"drawing": None, "pin": 16, "label": 5}


def gds_layer(layer):
    """[name, purpose] -> (layer, datatype) with the kit's numbers."""
    name, purpose = layer
    ln, dt = LAYERS[name]
    if purpose == "pin":
        dt = 16
    elif purpose == "label":
        dt = 5
    return ln, dt


def placement_grid():
    """One SITE (0.46 x 5.44): cells snap to whole sites, rows to whole cells."""
    return grid.PlacementGrid(
        name="fs_site",
        vgrid=grid.OneDimGrid(name="fs_site_x", scope=[0, SITE_W], elements=[0]),
        hgrid=grid.OneDimGrid(name="fs_site_y", scope=[0, CELL_H], elements=[0]))


def track_grid(name, x0, px, y0, py):
    return (grid.OneDimGrid(name=f"{name}_x", scope=[0, px], elements=[x0 % px]),
            grid.OneDimGrid(name=f"{name}_y", scope=[0, py], elements=[y0 % py]))


def routing_grids():
    """li1, met1 and met2 track grids of sky130_fd_sc_hd (tracks.info), as laygo2
    OneDimGrid pairs keyed by layer. Pins of our cells sit on li1 tracks."""
    return {
        "li1": track_grid("li1", LI_TRACK_X0, LI_TRACK_PX, LI_TRACK_Y0, LI_TRACK_PY),
        "met1": track_grid("met1", 170, 340, 170, 340),
        "met2": track_grid("met2", 230, 460, 230, 460),
    }


def on_track(layer, x, y):
    vx, hy = routing_grids()[layer]
    return (x - vx.elements[0]) % vx.range[1] == 0 and (y - hy.elements[0]) % hy.range[1] == 0


def _instance(canvas, name, shape=None, pitch=None, transform="R0"):
    elems = {}
    for layer, rects in canvas.rects.items():
        for i, (x0, y0, x1, y1) in enumerate(rects):
            elems[f"{layer}_{i}"] = physical.Rect(xy=np.array([[x0, y0], [x1, y1]]),
                                                  layer=[layer, "drawing"])
    return physical.VirtualInstance(name=name, libname="fractionswing", cellname=canvas.name,
                                    xy=np.array([0, 0]), native_elements=elems,
                                    shape=shape, pitch=pitch, transform=transform,
                                    unit_size=np.array([canvas.width, CELL_H]))


def _mos_canvas(params):
    # Imported here: cells depend on tech, never the other way round at import time.
    from ..cells.canvas import Canvas
    seq = params["seq"]
    ncols = len(seq) + 2
    c = Canvas(params.get("name", "mos"), ncols)
    size = {"w": params["w"], "l": params["l"], "model": params.get("model", "")}
    c.island(params["row"], 1, seq, size, half=params.get("half", "lo"), pads=params.get("pads"))
    return c


def mos_template(kind):
    """A transistor island of any W, L and number of gates (seq alternates
    source/drain and gate nets), with two contacts per source, drain and gate."""
    def bbox(params):
        c = _mos_canvas({**params, "row": kind})
        return np.array([[0, 0], [c.width, CELL_H]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        c = _mos_canvas({**params, "row": kind})
        return _instance(c, name, shape, pitch, transform)

    return template.UserDefinedTemplate(bbox_func=bbox, pins_func=pins,
                                        generate_func=generate, name=f"{kind}mos")


def templates():
    return {"nmos": mos_template("n"), "pmos": mos_template("p")}


def to_design(canvas):
    """A laygo2 Design holding the canvas's shapes and pins."""
    d = database.Design(name=canvas.name, libname="fractionswing")
    for layer, rects in canvas.rects.items():
        for x0, y0, x1, y1 in rects:
            d.append(physical.Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))
    for i, (net, layer, (x0, y0, x1, y1)) in enumerate(canvas.pins):
        d.append(physical.Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "pin"],
                              netname=net, name=f"{net}_{i}"))
    return d
