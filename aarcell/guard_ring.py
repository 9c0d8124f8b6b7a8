from aarcell.layout import Box
from aarcell.rules import ParameterError, TAPS, check_tap, snap

WIDTH_MIN = 0.5
CONTACT = 0.17
CONTACT_INSET = 0.6
NWELL_ENCLOSURE = 0.2


class GuardRing:
    def __init__(self, kind, inner, supply, width=WIDTH_MIN):
        check_tap("guard_ring", kind)
        if width < WIDTH_MIN:
            raise ParameterError(f"guard_ring.width: {width} um is under the minimum {WIDTH_MIN} um")
        if inner.x2 - inner.x1 < 1.0 or inner.y2 - inner.y1 < 1.0:
            raise ParameterError("guard_ring.inner: the inner box must be at least 1 um on each side")
        if not supply:
            raise ParameterError("guard_ring.supply: a ring needs the name of its supply")
        self.kind = kind
        self.inner = inner
        self.supply = supply
        self.width = snap(width)

    @property
    def outer(self):
        w = self.width
        return Box(snap(self.inner.x1 - w), snap(self.inner.y1 - w), snap(self.inner.x2 + w), snap(self.inner.y2 + w))

    def sides(self):
        inner, outer = self.inner, self.outer
        return {
            "south": Box(outer.x1, outer.y1, outer.x2, inner.y1),
            "north": Box(outer.x1, inner.y2, outer.x2, outer.y2),
            "west": Box(outer.x1, outer.y1, inner.x1, outer.y2),
            "east": Box(inner.x2, outer.y1, outer.x2, outer.y2),
        }

    def draw(self, layout):
        tap = TAPS[self.kind]
        outer = self.outer
        if tap["well"]:
            layout.rect(tap["well"], outer.x1 - NWELL_ENCLOSURE, outer.y1 - NWELL_ENCLOSURE,
                        outer.x2 + NWELL_ENCLOSURE, outer.y2 + NWELL_ENCLOSURE)

        half = CONTACT / 2
        inset = CONTACT_INSET
        for name, side in self.sides().items():
            layout.rect(tap["diffusion"], side.x1, side.y1, side.x2, side.y2)
            layout.rect("li", side.x1, side.y1, side.x2, side.y2)
            layout.rect("m1", side.x1, side.y1, side.x2, side.y2)
            if name in ("south", "north"):
                strip = (side.x1 + inset, side.cy - half, side.x2 - inset, side.cy + half)
            else:
                strip = (side.cx - half, side.y1 + inset, side.cx + half, side.y2 - inset)
            layout.rect(tap["contact"], *strip)
            layout.rect("mcon", *strip)
        return self

    def label(self, layout, port=None):
        south = self.sides()["south"]
        middle = south.cx
        layout.label(self.supply, "m1", Box(snap(middle - 0.1), south.y1, snap(middle + 0.1), south.y2), port)
