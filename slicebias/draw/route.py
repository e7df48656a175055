# ==========================================================================
# route.py  via stacks, lanes and trunks between placed cells
# ==========================================================================

import klayout.db as db

from slicebias.draw.shapes import Box, dbu_box, rect
from slicebias.tech import layers as L
from slicebias.tech import rules as R
from slicebias.tech.rules import snap

METALS = ["met1", "met2", "met3", "met4"]
LAYERS = {"met1": L.MET1, "met2": L.MET2, "met3": L.MET3, "met4": L.MET4}
CUTS   = {("met1", "met2"): (L.VIA1, R.VIA1_SIZE),
          ("met2", "met3"): (L.VIA2, R.VIA2_SIZE),
          ("met3", "met4"): (L.VIA3, R.VIA3_SIZE)}
SPACE  = {"met1": R.MET1_SPACE, "met2": R.MET2_SPACE, "met3": R.MET3_SPACE,
          "met4": R.MET4_SPACE}

# ---------------------------------------------------------------------------
# Wire geometry (um)
# ---------------------------------------------------------------------------
WIDTH     = 0.40     # lanes, trunks and stack pads; holds every via with its enclosures
MET1_PAD  = R.VIA1_LANDING
LANE_STEP = 0.80     # centre to centre of two lanes that run side by side
CUT_APART = WIDTH + R.MET3_SPACE  # lanes of one net closer than this share their cuts and pad


def stack_span(cuts):
    """Centre to centre of the outer cuts of a stack of `cuts` side by side."""
    return (cuts - 1) * 2 * R.VIA3_SIZE


class Router:
    """Wires of the top cell, kept per net so that two nets can be held apart."""

    def __init__(self, cell, loose=()):
        self.cell = cell
        self.loose = set(loose)
        self.shapes = {}

    def add(self, net, metal, box):
        """Draw `box` on `metal` for `net`; a net that joins nothing is left bare."""
        if net in self.loose:
            return box
        rect(self.cell, LAYERS[metal], box)
        self.shapes.setdefault(metal, {}).setdefault(net, []).append(box)
        return box

    # -----------------------------------------------------------------------
    # Stacks and wires
    # -----------------------------------------------------------------------
    def stack(self, net, x, y, bottom, top, cuts=1):
        """Cuts and square pads from metal `bottom` up to `top` at (x, y).

        `cuts` cuts side by side along x, for a wide strap above.
        """
        if net in self.loose:
            return
        x, y = snap(x), snap(y)
        start, stop = METALS.index(bottom), METALS.index(top)
        if start >= stop:
            raise ValueError(f"stack from {bottom} to {top} goes nowhere")
        pitch = 2 * R.VIA3_SIZE
        span = stack_span(cuts)
        for lower, upper in zip(METALS[start:stop], METALS[start + 1:stop + 1]):
            spec, size = CUTS[(lower, upper)]
            for index in range(cuts):
                cx = x - span / 2 + index * pitch
                rect(self.cell, spec, Box(cx - size / 2, y - size / 2, cx + size / 2, y + size / 2))
            for metal in (lower, upper):
                pad = MET1_PAD if metal == "met1" else WIDTH
                self.add(net, metal, Box(x - span / 2 - pad / 2, y - pad / 2,
                                         x + span / 2 + pad / 2, y + pad / 2))

    def horizontal(self, net, metal, y, x1, x2, width=WIDTH):
        x1, x2 = sorted((x1, x2))
        return self.add(net, metal, Box(x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2))

    def vertical(self, net, metal, x, y1, y2, width=WIDTH):
        y1, y2 = sorted((y1, y2))
        return self.add(net, metal, Box(x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2))

    def clear(self, net, metal, box):
        """Whether `box` on `metal` keeps its space from every other net's wires."""
        grown = box.grow(SPACE[metal] - 0.001)
        for other, boxes in self.shapes.get(metal, {}).items():
            if other == net:
                continue
            for b in boxes:
                if b.x1 < grown.x2 and grown.x1 < b.x2 and b.y1 < grown.y2 and grown.y1 < b.y2:
                    return False
        return True

    # -----------------------------------------------------------------------
    # Spacing of the router's own wires
    # -----------------------------------------------------------------------
    def clashes(self):
        """Pairs of nets whose wires on one metal come closer than its space."""
        found = []
        for metal, nets in self.shapes.items():
            grow = round(SPACE[metal] / 0.001) - 1
            regions = {}
            for net, boxes in nets.items():
                region = db.Region()
                for b in boxes:
                    region.insert(dbu_box(b))
                regions[net] = region.merged()
            names = sorted(regions)
            # two pieces of one net, or a notch in one, closer than the space
            # break it too
            for net in names:
                gaps = regions[net].space_check(grow + 1)
                if not gaps.is_empty():
                    b = gaps.bbox()
                    found.append(f"{metal}: {net} and {net} near "
                                 f"({b.center().x * 0.001:.2f}, {b.center().y * 0.001:.2f})")
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    overlap = regions[first].sized(grow) & regions[second]
                    if not overlap.is_empty():
                        b = overlap.bbox()
                        found.append(f"{metal}: {first} and {second} near "
                                     f"({b.center().x * 0.001:.2f}, {b.center().y * 0.001:.2f})")
        return found


class Channel:
    """Vertical routing channel: one met2 trunk per signal net, met4 straps for supplies."""

    def __init__(self, router, x, signals, straps, pitch=1.0, strap_width=2.4):
        self.router = router
        self.loose = router.loose
        self.x = {}
        self.supplies = {}
        cursor = x
        for net in signals:
            cursor += pitch / 2
            self.x[net] = snap(cursor)
            cursor += pitch / 2
        self.x2 = cursor
        # straps lie over the trunks, so they add no width
        step = (cursor - x) / max(1, len(straps))
        for index, net in enumerate(straps):
            centre = snap(x + step * (index + 0.5))
            self.supplies[net] = Box(centre - strap_width / 2, 0.0, centre + strap_width / 2, 0.0)
        self.strap_width = strap_width
        self.taps = {}

    def reach(self, net, y, x_from, metal="met3"):
        """Lane from x_from to the net's trunk or strap at height y.

        A lane that meets its net beside another of the same net shares that
        one's cuts, since two cut rows a little apart break the cut spacing.
        """
        if net in self.loose:
            return
        near = [other for other in self.taps.get(net, []) if abs(other - y) < CUT_APART]
        if near:
            # the join is as wide as the other's pad, so no notch is left beside it
            if net in self.x:
                x, pad = self.x[net], WIDTH
            else:
                x, pad = self.supplies[net].cx, stack_span(self._strap_cuts()) + WIDTH
            self.router.horizontal(net, metal, y, x_from, x)
            y1, y2 = sorted((near[0], y))
            self.router.add(net, metal, Box(x - pad / 2, y1 - WIDTH / 2, x + pad / 2, y2 + WIDTH / 2))
            return
        if net in self.x:
            x = self.x[net]
            self.router.horizontal(net, metal, y, x_from, x)
            self.router.stack(net, x, y, "met2", metal)
        elif net in self.supplies:
            strap = self.supplies[net]
            x = strap.cx
            self.router.horizontal(net, metal, y, x_from, x)
            self.router.stack(net, x, y, metal, "met4", cuts=self._strap_cuts())
        else:
            raise ValueError(f"net {net} has no trunk or strap in the channel")
        self.taps.setdefault(net, []).append(y)

    def _strap_cuts(self):
        return int((self.strap_width - WIDTH) / (2 * R.VIA3_SIZE)) + 1

    def lane_clear(self, net, y, x_from, metal="met3"):
        """Whether a lane at height y from x_from keeps clear of other nets' wires."""
        if net in self.loose:
            return True
        if net in self.x:
            x1, x2 = sorted((x_from, self.x[net]))
        else:
            strap = self.supplies[net]
            x1, x2 = min(x_from, strap.x1), max(x_from, strap.x2)
        lane = Box(x1 - WIDTH / 2, y - WIDTH / 2, x2 + WIDTH / 2, y + WIDTH / 2)
        return self.router.clear(net, metal, lane)

    def extend(self, net, y):
        """Carry the net's trunk on to height y, for a pin."""
        self.taps.setdefault(net, []).append(y)

    def draw(self, y1, y2):
        """Trunks from their lowest to their highest lane, straps over [y1, y2]."""
        for net, x in self.x.items():
            ys = self.taps.get(net)
            if not ys:
                continue
            self.router.vertical(net, "met2", x, min(ys), max(ys))
        for net, strap in self.supplies.items():
            self.supplies[net] = Box(strap.x1, y1, strap.x2, y2)
            self.router.add(net, "met4", self.supplies[net])
