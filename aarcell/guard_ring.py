from aarcell.layout import Box
from aarcell.rules import ParameterError, TAPS, check_tap, snap

WIDTH_MIN = 0.5
CONTACT = 0.17
CONTACT_INSET = 0.6
NWELL_ENCLOSURE = 0.2


class GuardRing:
    # a bare side carries tap and li but no met1, so met1 wires may cross it
    def __init__(self, kind, inner, supply, width=WIDTH_MIN, bare=None):
        check_tap("guard_ring", kind)
        if width < WIDTH_MIN:
            raise ParameterError(f"guard_ring.width: {width} um is under the minimum {WIDTH_MIN} um")
        if inner.x2 - inner.x1 < 1.0 or inner.y2 - inner.y1 < 1.0:
            raise ParameterError("guard_ring.inner: the inner box must be at least 1 um on each side")
        if not supply:
            raise ParameterError("guard_ring.supply: a ring needs the name of its supply")
        if bare not in (None, "south", "north", "west", "east"):
            raise ParameterError(f"guard_ring.bare: unknown side {bare!r}")
        self.kind = kind
        self.bare = bare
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
            if name != self.bare:
                layout.rect("m1", side.x1, side.y1, side.x2, side.y2)
            if name in ("south", "north"):
                strip = (side.x1 + inset, side.cy - half, side.x2 - inset, side.cy + half)
            else:
                strip = (side.cx - half, side.y1 + inset, side.cx + half, side.y2 - inset)
            layout.rect(tap["contact"], *strip)
            if name != self.bare:
                layout.rect("mcon", *strip)
        return self

    @property
    def rail(self):
        return self.sides()["north" if self.bare == "south" else "south"]

    def label(self, layout, port=None):
        rail = self.rail
        layout.label(self.supply, "m1", Box(snap(rail.cx - 0.1), rail.y1, snap(rail.cx + 0.1), rail.y2), port)
