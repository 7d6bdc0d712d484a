"""Layout pictures"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 900, 600
GAP_UM = 10.0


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


def core_picture(gds_files, png):
    """Place the drawn cells of the core side by side, in the given order, and picture them."""
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("himosc_core_cells")
    x = 0.0
    for gds in gds_files:
        layout = read(gds)
        source = layout.top_cell()
        target = core.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    render(core, top.cell_index(), png)


def main(argv):
    if len(argv) >= 4 and argv[1] == "cell":
        cell_picture(argv[2], argv[3])
    elif len(argv) >= 4 and argv[1] == "core":
        core_picture(argv[2:-1], argv[-1])
    else:
        print("usage: plot_layout.py cell GDS PNG | core GDS... PNG", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
