"""Two layouts compared layer by layer and label by label: python -m floorbias.gdsxor A.gds B.gds [--top CELL]."""

import argparse
import sys
from collections import Counter

import klayout.db as db

from floorbias import layoutfile, tech

NAMES = {number: name for name, number in tech.LAYERS.items()}


class XorError(RuntimeError):
    pass


def flat_layers(layout, cell):
    """{(layer, datatype): merged Region} of every polygon, box and path under cell."""
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        region = db.Region(shapes).merged()
        if region.is_empty():
            continue
        key = (info.layer, info.datatype)
        layers[key] = (layers[key] + region).merged() if key in layers else region
    return layers


def flat_labels(layout, cell):
    """Counter of (layer, datatype, string, x, y) for every text under cell, positions in database units."""
    labels = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            labels[(info.layer, info.datatype, text.string, text.x, text.y)] += 1
            shapes.next()
    return labels


def load(path, top):
    layout, cell = layoutfile.read(path, top, error=XorError)
    layers, labels = flat_layers(layout, cell), flat_labels(layout, cell)
    if not layers and not labels:
        raise XorError(f"{path}: cell {cell.name} holds no shapes and no labels")
    return layout, cell, layers, labels


def layer_name(key):
    name = NAMES.get(key)
    return f"{key[0]}/{key[1]}" + (f" ({name})" if name else "")


def compare(first, second, top=None):
    """Lines of the report and the number of differences (0 when the two are equal)."""
    layout_a, cell_a, layers_a, labels_a = load(first, top)
    layout_b, cell_b, layers_b, labels_b = load(second, top)
    lines = [f"A {first} cell {cell_a.name}", f"B {second} cell {cell_b.name}"]
    if abs(layout_a.dbu - layout_b.dbu) > 1e-12:
        lines.append(f"database unit differs: {layout_a.dbu:g} um in A, {layout_b.dbu:g} um in B")
        return lines, 1

    # shapes, layer by layer
    um2 = layout_a.dbu ** 2
    differences = 0
    for key in sorted(set(layers_a) | set(layers_b)):
        if key not in layers_b:
            lines.append(f"{layer_name(key)}: only in A, {layers_a[key].area() * um2:.6f} um2")
            differences += 1
            continue
        if key not in layers_a:
            lines.append(f"{layer_name(key)}: only in B, {layers_b[key].area() * um2:.6f} um2")
            differences += 1
            continue
        xor = layers_a[key] ^ layers_b[key]
        if not xor.is_empty():
            lines.append(f"{layer_name(key)}: XOR {xor.area() * um2:.6f} um2, box {xor.bbox().to_dtype(layout_a.dbu)}")
            differences += 1

    # labels as (layer, string, position)
    for side, extra in (("A", labels_a - labels_b), ("B", labels_b - labels_a)):
        for (layer, datatype, string, x, y), count in sorted(extra.items()):
            place = f"({x * layout_a.dbu:.3f}, {y * layout_a.dbu:.3f})"
            lines.append(f"{layer_name((layer, datatype))}: label {string!r} at {place} only in {side}"
                         + (f" ({count} times)" if count > 1 else ""))
            differences += count

    shapes = len(set(layers_a) | set(layers_b))
    labels = sum((labels_a | labels_b).values())
    verdict = "equal" if not differences else f"differs in {differences} places"
    lines.append(f"{verdict}: {shapes} layers with shapes and {labels} labels compared")
    return lines, differences


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m floorbias.gdsxor",
                                     description="XOR every layer and datatype, labels included, of two layouts.")
    parser.add_argument("first", metavar="A.gds")
    parser.add_argument("second", metavar="B.gds")
    parser.add_argument("--top", help="cell to compare in both files (default: the one top cell of each)")
    arguments = parser.parse_args(argv)
    try:
        lines, differences = compare(arguments.first, arguments.second, arguments.top)
    except XorError as error:
        sys.stderr.write(f"gdsxor: {error}\n")
        return 2
    print("\n".join(lines))
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
