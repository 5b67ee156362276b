"""Array layout pictures"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/ciestor_array.gds"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (78, 44)}
LOCAL_INTERCONNECT = (67, 20)
WIDTH = 4.72
HEIGHT = 3.185


def render(view, box, path, pixels):
    scale = pixels / box.width()
    view.zoom_box(box)
    view.save_image(path, pixels, int(box.height() * scale))
    print(f"wrote {path} ({os.path.getsize(path)} bytes)")


def main():
    os.makedirs("doc", exist_ok=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    layout = view.cellview(0).layout()

    # Show only the drawn layers that make the cell
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        key = (info.layer, info.datatype) if info else None
        node.visible = key in SHOWN

        # Darken local interconnect, which the kit's colours leave pale on white
        if key == LOCAL_INTERCONNECT:
            node.fill_color = 0xb06000
            node.frame_color = 0x804000
    view.max_hier()

    # Draw the bitcell alone
    view.select_cell(layout.cell("bitcell").cell_index(), 0)
    render(view, db.DBox(-0.1, -0.1, WIDTH + 0.1, HEIGHT + 0.1), "doc/bitcell.png", 760)

    # Draw the far corner: rows 13 to 15, columns 13 to 15 and the east straps
    view.select_cell(layout.cell("ciestor_array").cell_index(), 0)
    corner = db.DBox(13 * WIDTH - 0.2, 13 * HEIGHT - 0.2, 16 * WIDTH + 1.5, 16 * HEIGHT + 0.2)
    render(view, corner, "doc/array_corner.png", 900)


if __name__ == "__main__":
    sys.exit(main())
