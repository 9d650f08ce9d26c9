import argparse
import os

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (1, 0): 0x20a020, (5, 0): 0xd03030, (31, 0): 0x8080c0, (14, 0): 0xc0a000, (8, 0): 0x3060ff,
    (10, 0): 0xa040d0, (30, 0): 0x00a0a0, (50, 0): 0xe08020, (67, 0): 0x806040, (126, 0): 0x404040,
    (36, 0): 0xff80c0, (128, 0): 0xff6060,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/fw_core.gds")
    parser.add_argument("-o", "--output", default="doc/fw_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for info in layout.layer_infos():
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        node = lay.LayerProperties()
        node.source = f"{info.layer}/{info.datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
