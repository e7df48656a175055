# ==========================================================================
# shapes.py  rectangles, rings, contact arrays and labels
# ==========================================================================

import math

import klayout.db as db

from slicebias.tech import layers as L
from slicebias.tech import rules as R
from slicebias.tech.rules import snap

DBU = 0.001


class Box:
    """Axis-aligned box in micrometres."""

    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((snap(x1), snap(x2)))
        self.y1, self.y2 = sorted((snap(y1), snap(y2)))

    @property
    def width(self):
        return round(self.x2 - self.x1, 6)

    @property
    def height(self):
        return round(self.y2 - self.y1, 6)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def as_list(self):
        return [self.x1, self.y1, self.x2, self.y2]

    def __repr__(self):
        return f"Box({self.x1}, {self.y1}, {self.x2}, {self.y2})"


def box(x1, y1, x2, y2):
    return Box(x1, y1, x2, y2)


def centred(cx, cy, width, height=None):
    height = width if height is None else height
    return Box(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


def dbu_box(b):
    return db.Box(round(b.x1 / DBU), round(b.y1 / DBU),
                  round(b.x2 / DBU), round(b.y2 / DBU))


def _layer(cell, spec):
    return cell.layout().layer(*spec)


def rect(cell, spec, b):
    cell.shapes(_layer(cell, spec)).insert(dbu_box(b))
    return b


def ring(cell, spec, outer, width):
    """Closed rectangular ring whose outer edge is `outer`."""
    inner = outer.grow(-width)
    region = db.Region(dbu_box(outer)) - db.Region(dbu_box(inner))
    cell.shapes(_layer(cell, spec)).insert(region)
    return outer, inner


# ---------------------------------------------------------------------------
# Contacts
# ---------------------------------------------------------------------------

CUTS = {
    "licon": (L.LICON, R.LICON_SIZE, R.LICON_SPACE),
    "mcon":  (L.MCON,  R.MCON_SIZE,  R.MCON_SPACE),
    "via1":  (L.VIA1,  R.VIA1_SIZE,  R.VIA1_SPACE),
    "via2":  (L.VIA2,  R.VIA2_SIZE,  R.VIA2_SPACE),
}


def _fit(length, size, space):
    count = max(1, int(math.floor((length + space) / (size + space) + 1e-9)))
    return count


def contact_array(cell, kind, area, margin):
    """Fill `area`, less `margin` on every side, with a centred cut array."""
    spec, size, space = CUTS[kind]
    usable = area.grow(-margin)
    if usable.width < size - 1e-9 or usable.height < size - 1e-9:
        raise ValueError(f"{kind} does not fit in {area} with margin {margin}")
    nx = _fit(usable.width, size, space)
    ny = _fit(usable.height, size, space)
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = snap(usable.cx - span_x / 2)
    y0 = snap(usable.cy - span_y / 2)
    cuts = []
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            cuts.append(rect(cell, spec, Box(x, y, x + size, y + size)))
    return cuts


def ring_cuts(cell, outer, width):
    """licon and mcon rows along the four sides of a tap ring."""
    inner = outer.grow(-width)
    sides = [Box(outer.x1, inner.y1, inner.x1, inner.y2),
             Box(inner.x2, inner.y1, outer.x2, inner.y2),
             Box(outer.x1, outer.y1, outer.x2, inner.y1),
             Box(outer.x1, inner.y2, outer.x2, outer.y2)]
    # The side rows end where the corner rows begin, and the met1 enclosure
    # alone leaves less than ct.2 between them, so the side mcon rows stop
    # short of the corners by the rest.
    clear = max(0.0, R.MCON_SPACE - 2 * R.MET1_ENCLOSE_MCON)
    for index, side in enumerate(sides):
        contact_array(cell, "licon", side, R.TAP_ENCLOSE_LICON)
        if index < 2:
            side = Box(side.x1, side.y1 + clear, side.x2, side.y2 - clear)
        contact_array(cell, "mcon", side, R.MET1_ENCLOSE_MCON)


def via_stack(cell, area, bottom, top):
    """Cuts and landing pads from layer `bottom` up to `top` over `area`."""
    order = ["li", "met1", "met2", "met3"]
    metal = {"li": L.LI, "met1": L.MET1, "met2": L.MET2, "met3": L.MET3}
    cut = {("li", "met1"): ("mcon", 0.0, R.MET1_ENCLOSE_MCON),
           ("met1", "met2"): ("via1", R.MET1_ENCLOSE_VIA1, R.MET2_ENCLOSE_VIA1),
           ("met2", "met3"): ("via2", R.MET2_ENCLOSE_VIA2, R.MET3_ENCLOSE_VIA2)}
    start, stop = order.index(bottom), order.index(top)
    for lower, upper in zip(order[start:stop], order[start + 1:stop + 1]):
        kind, below, above = cut[(lower, upper)]
        rect(cell, metal[lower], area)
        rect(cell, metal[upper], area)
        contact_array(cell, kind, area, max(below, above))


# ---------------------------------------------------------------------------
# Labels and pins
# ---------------------------------------------------------------------------

PIN_LAYERS = {
    "li":   (L.LI_PIN, L.LI_LABEL),
    "met1": (L.MET1_PIN, L.MET1_LABEL),
    "met2": (L.MET2_PIN, L.MET2_LABEL),
    "met3": (L.MET3_PIN, L.MET3_LABEL),
}


def label(cell, metal, name, x, y, spec=None):
    spec = spec or PIN_LAYERS[metal][1]
    trans = db.Trans(round(x / DBU), round(y / DBU))
    cell.shapes(_layer(cell, spec)).insert(db.Text(name, trans))


def pin(cell, metal, name, b):
    """Pin shape and port text for `name` over box `b`.

    Magic makes a port only of text on the pin purpose, so the text goes
    there and not on the label purpose.
    """
    pin_spec, _text = PIN_LAYERS[metal]
    rect(cell, pin_spec, b)
    label(cell, metal, name, b.cx, b.cy, spec=pin_spec)
