import os
import sys

import klayout.lay as lay

WIDTH_PX = 1100


def main(gds, png):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH_PX * box.height() / box.width())
    view.resize(WIDTH_PX, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height)
    print(f"{png}: {WIDTH_PX} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
