"""PNG of a drawn cell, with the kit's layer colours, for the datasheet and README.

Run with a Python that has the klayout module: python3 -m dersa.layout_png GDS PNG
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path


def layer_properties() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}")
    return path


def render(gds: Path, png: Path, width: int, layers: set[str] | None = None,
           text: bool = True) -> None:
    import klayout.lay as lay

    if not gds.is_file():
        raise SystemExit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    if layers is not None:
        show_only(view, layers)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, box, False)


def show_only(view, layers: set[str]) -> None:
    """Hide every layer but those named as LAYER/DATATYPE."""
    shown = set()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        name = f"{properties.source_layer}/{properties.source_datatype}"
        properties.visible = name in layers
        if properties.visible:
            shown.add(name)
        node.next()
    missing = layers - shown
    if missing:
        raise SystemExit(f"no such layer in the layer properties: {', '.join(sorted(missing))}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", default=None,
                        help="show only these layers, as LAYER/DATATYPE separated by commas")
    parser.add_argument("--no-text", action="store_true")
    options = parser.parse_args(argv)
    layers = set(options.layers.split(",")) if options.layers else None
    render(options.gds, options.png, options.width, layers, not options.no_text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
