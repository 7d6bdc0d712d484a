"""Layout pictures"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 900, 600


def render(layout, cell_index, path):
    """Write one cell of a layout to a PNG, every level shown."""
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell_index = cell_index
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(path, WIDTH, HEIGHT)
    print(f"wrote {path}")


def read(path):
    if not os.path.isfile(path):
        raise SystemExit(f"no layout {path}")
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"{path} has no single top cell")
    return layout


def cell_picture(gds, png):
    layout = read(gds)
    render(layout, layout.top_cell().cell_index(), png)


def main(argv):
    if len(argv) == 4 and argv[1] == "cell":
        cell_picture(argv[2], argv[3])
    else:
        print("usage: plot_layout.py cell GDS PNG", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
