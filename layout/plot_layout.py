import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, the kit's colours; implants and markers would hide the wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (66, 44), (75, 20), (89, 44)}
TITLE_LAYER = (1000, 0)
WIDTH_PX = 1100


def git(root, *words):
    return subprocess.run(["git", "-C", root, *words], capture_output=True, text=True, check=True).stdout


# the commit that a picture names, refused while the layout scripts differ from it
def committed_state(root):
    changed = git(root, "status", "--porcelain", "--untracked-files=all", "--", "layout").splitlines()
    head = git(root, "rev-parse", "--short", "HEAD").strip()
    if changed:
        sys.exit(f"plot_layout: the layout scripts differ from commit {head} "
                 f"({', '.join(line[3:] for line in changed)}): commit them, then draw and plot again")
    return head


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py CELL.gds CELL OUT.png")
    gds, cell_name, png = sys.argv[1:]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if not os.environ.get("PDK_ROOT"):
        sys.exit("plot_layout: PDK_ROOT is not set")
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no {gds}")
    if not os.path.isfile(lyp):
        sys.exit(f"plot_layout: no layer properties {lyp}")
    commit = committed_state(root)
    script = os.path.join(root, "layout", f"{cell_name}.tcl")
    if os.path.isfile(script) and os.path.getmtime(gds) < os.path.getmtime(script):
        sys.exit(f"plot_layout: {gds} is older than layout/{cell_name}.tcl: draw it again (make layout)")

    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"plot_layout: {gds} holds no cell {cell_name}")

    # title as polygons under the cell, so that it scales with the picture
    box = cell.dbbox()
    text = f"{cell_name}  commit {commit}"
    generator = db.TextGenerator.default_generator()
    title = generator.text(text, layout.dbu, 1.0)
    scale = min(0.05 * box.height(), 0.9 * box.width() / (title.bbox().width() * layout.dbu))
    title = generator.text(text, layout.dbu, scale)
    shift = db.DTrans(box.left, box.bottom - 2.0 * title.bbox().height() * layout.dbu)
    cell.shapes(layout.layer(*TITLE_LAYER)).insert(title.transformed(shift.to_itype(layout.dbu)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    node = lay.LayerPropertiesNode()
    node.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@{index + 1}"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    full = cell.dbbox()
    height_px = int(WIDTH_PX * full.height() / full.width()) + 20
    view.save_image(png, WIDTH_PX, height_px)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_layout: wrote no {png}")


if __name__ == "__main__":
    main()
