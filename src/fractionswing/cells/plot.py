"""A PNG picture of a cell's layout (layers as in the kit's colours, roughly)."""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

STYLE = [  # drawing order, colour, alpha
    ("nwell", "#c8c8ff", 0.35), ("psdm", "#ffe0a0", 0.15), ("nsdm", "#a0ffa0", 0.10),
    ("diff", "#20a020", 0.6), ("poly", "#d02020", 0.6), ("licon1", "#000000", 0.9),
    ("li1", "#a040ff", 0.45), ("mcon", "#202020", 0.9), ("met1", "#4080ff", 0.35),
    ("via", "#ff8000", 0.9), ("met2", "#ff40a0", 0.30), ("npc", "#808000", 0.08),
]


def plot(canvas, path, dpi=110):
    w, h = canvas.width / 1000, 5.44
    fw = max(4, w * 1.2)
    fig, ax = plt.subplots(figsize=(fw, h * 1.2))
    dpi = min(dpi, 1000 / fw)        # wide cells: a smaller scale, the picture stays <= 1000 px
    for layer, color, alpha in STYLE:
        for x0, y0, x1, y1 in canvas.rects.get(layer, []):
            ax.add_patch(Rectangle((x0 / 1000, y0 / 1000), (x1 - x0) / 1000, (y1 - y0) / 1000,
                                   fc=color, ec=color, alpha=alpha, lw=0.5))
    for net, layer, (x0, y0, x1, y1) in canvas.pins:
        if layer in ("li1", "met2"):
            ax.text((x0 + x1) / 2000, (y0 + y1) / 2000, net, ha="center", va="center", fontsize=7)
    ax.set_xlim(-0.3, w + 0.3)
    ax.set_ylim(-0.3, h + 0.3)
    ax.set_aspect("equal")
    ax.set_title(canvas.name)
    fig.tight_layout()
    fig.savefig(path, dpi=dpi)
    plt.close(fig)
