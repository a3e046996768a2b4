"""Draw build/layout/core.gds into doc/core_layout.png with the PDK's layer colours."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# drawing layers only, so that implants and markers do not hide the wiring
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly",
    (67, 20): "li1", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3",
    (71, 20): "met4", (89, 44): "capm", (66, 13): "rpm",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/core.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/core_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = (node.source_layer, node.source_datatype)
        node.visible = info in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} px")


if __name__ == "__main__":
    main()
