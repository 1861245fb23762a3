"""Capacitor array floorplan plot."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

BITS = ["9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "d"]
COLORS = [
    "#4363d8", "#3cb44b", "#ffe119", "#e6194b", "#f58231", "#911eb4",
    "#42d4f4", "#f032e6", "#000075", "#800000", "#469990",
]
RING = "#c8c8c8"


def read_placement(path):
    places = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            row, col, bit = line.split()
            places[int(row), int(col)] = bit
    return places


def main():
    placement = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac_placement.txt"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_floorplan.png"

    print(f"plot_floorplan: reading {placement}")
    places = read_placement(placement)
    rows = sorted({row for row, _ in places})
    cols = sorted({col for _, col in places})

    # Index every place by its bit, the ring last
    codes = BITS + ["ring"]
    grid = [[codes.index(places[row, col]) for col in cols] for row in rows]

    fig, axis = plt.subplots(figsize=(5.2, 4.2), dpi=100)
    axis.imshow(grid, origin="lower", cmap=ListedColormap(COLORS + [RING]),
                vmin=-0.5, vmax=len(codes) - 0.5, interpolation="nearest",
                extent=(cols[0] - 0.5, cols[-1] + 0.5, rows[0] - 0.5, rows[-1] + 0.5))
    axis.set_xlabel("column")
    axis.set_ylabel("row")
    axis.set_title("cdac placement, ports at the bottom")
    handles = [Patch(color=color, label=f"b{bit}") for bit, color in zip(BITS, COLORS)]
    handles.append(Patch(color=RING, label="ring"))
    axis.legend(handles=handles, loc="center left", bbox_to_anchor=(1.02, 0.5),
                fontsize=7, frameon=False)
    fig.tight_layout()

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    fig.savefig(png)
    print(f"plot_floorplan: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
