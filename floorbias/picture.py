"""Render a GDS file to a PNG picture with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

WIDTH = 2400
MARGIN = 0.02


def kit_layers():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def render(gds, png, width=WIDTH, layers=None):
    layers = layers or kit_layers()
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no layout at {gds}")
    if not os.path.isfile(layers):
        raise FileNotFoundError(f"no layer properties at {layers} (is PDK_ROOT set?)")
    if width < 16:
        raise ValueError(f"width of {width} pixels is too small")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise ValueError(f"{gds} must hold exactly one top cell, found {names}")
    view.select_cell(tops[0].cell_index(), index)
    view.load_layer_props(layers)
    view.max_hier()

    # Fit the cell with a small margin, and size the height to match
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"top cell {tops[0].name} in {gds} is empty")
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(width * box.height() / box.width()))

    # Write beside the target and rename, so a failed run leaves the old picture alone
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    partial = png + ".part.png"
    try:
        view.save_image_with_options(partial, width, height, 0, 2, 0, box, False)
        if os.path.getsize(partial) == 0:
            raise RuntimeError(f"KLayout wrote an empty picture for {gds}")
        os.replace(partial, png)
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS file to a PNG picture.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    parser.add_argument("--layers", help="layer properties file, the kit's sg13g2.lyp by default")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png, args.width, args.layers)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
