"""Draw a block's GDS as a small PNG for the datasheet: wells, diffusion, poly, metals and MIM, cuts left out."""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# kit layer numbers, drawn bottom first
LAYERS = [((31, 0), "NWell", "tab:olive", 0.25), ((44, 0), "ThickGateOx", "tab:purple", 0.10),
          ((1, 0), "Activ", "tab:green", 0.55), ((5, 0), "GatPoly", "tab:red", 0.75),
          ((8, 0), "Metal1", "tab:blue", 0.35), ((10, 0), "Metal2", "tab:orange", 0.30),
          ((30, 0), "Metal3", "tab:cyan", 0.30), ((50, 0), "Metal4", "tab:pink", 0.30),
          ((67, 0), "Metal5", "tab:brown", 0.25), ((36, 0), "MIM", "gold", 0.35),
          ((126, 0), "TopMetal1", "tab:gray", 0.25)]


def plot(gds, png, width_px=800, dpi=100):
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: {len(tops)} top cells, expected one")
    cell = tops[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = width_px * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(width_px / dpi, max(2.0, min(height, 1.4 * width_px) / dpi + 0.6)), dpi=dpi)
    polygons = cell.get_polygons()
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um, drawn by layout/draw.py", fontsize=10)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.plot_layout")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    plot(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
