"""Generator of doc/img/tura_digital_layout.png from the flow's 6_final.gds; run with $PYTHON_EXE."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
METALS = {19: 0x808080, 20: 0x3060ff, 30: 0xe03030, 40: 0x20a040, 50: 0xff9900, 60: 0x9040c0, 70: 0x804020}
RUN = ROOT / "build" / "signoff" / "tura.sim.flow" / "spec" / "flow" / "tt" / "orfs"
GDS = RUN / "results" / "asap7" / "tura_digital" / "base" / "6_final.gds"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "img" / "tura_digital_layout.png")
    parser.add_argument("--pixels", type=int, default=600)
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        sys.exit(f"plot_layout: no layout at {arguments.gds}; run make flow first")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    # metal only, in strong colours: the kit's own layer colours and the front-end layers turn a
    # dense block into a pale wash
    for layer in view.each_layer():
        shown = layer.source_layer in METALS and layer.source_datatype == 0
        layer.visible = shown
        if shown:
            layer.fill_color = METALS[layer.source_layer]
            layer.frame_color = METALS[layer.source_layer]
            layer.dither_pattern = 0
            layer.width = 0
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # tall blocks keep their aspect ratio inside a square budget
    box = view.box()
    ratio = box.height() / box.width() if box.width() else 1.0
    width = arguments.pixels if ratio <= 1 else int(arguments.pixels / ratio)
    height = int(width * ratio)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.output), width, height)
    print(f"wrote {arguments.output} ({width} x {height})")


if __name__ == "__main__":
    main()
