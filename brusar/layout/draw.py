from pathlib import Path

import klayout.db as db


def nm(value):
    """um to database units of 1 nm, on the kit's 5 nm grid."""
    return 5 * round(value * 200)


class Canvas:
    """Rectangles on named layers, merged when the cell is written."""

    def __init__(self, layers):
        self.regions = {layer: db.Region() for layer in layers}

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)


def save(layout, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out
