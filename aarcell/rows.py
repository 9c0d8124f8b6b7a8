from dataclasses import dataclass, replace
from functools import lru_cache
from itertools import permutations, product

from aarcell.guard_ring import NWELL_ENCLOSURE, GuardRing
from aarcell.layout import Box
from aarcell.rules import MOSFETS, ParameterError, check_mosfet, snap

SUPPLY = {"n": "VSS", "p": "VDD"}
TAP = {"n": "ptap", "p": "ntap"}
DUMMY_LENGTH_MAX = 1.0

SHARED_SPACE = 0.29
DEVICE_SPACE = 0.85
MODEL_SPACE = 1.65
ALIGN_TOLERANCE = 0.2
RING = 0.5
RING_CLEARANCE = 0.7
ROW_CLEARANCE = 0.4
BAR_CLEARANCE = 0.4
BAR_SPACE = 0.4
FIRST_TRACK = 0.35
GATE_TRACK = 0.35
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.26
TRACK_MARGIN = 0.35
TRACK_SPACE = 0.14
STUB = 0.23
STUB_SPACE = 0.4
VIA_REACH = 0.16
JUMPER = 0.3
JUMPER_REACH = 0.25
JUMPER_SPACE = 0.8
LABEL = 0.3

# The generator's gate contact pads on poly, npc, li and met1 are max(L - trim,
# floor) wide. Over a shared diffusion the gates stand SHARED_SPACE apart, so
# the pads of short devices come closer than the layer's spacing.
CONTACT_PADS = {
    "poly": (0.0, 0.33, 0.21),
    "npc": (0.23, 0.37, 0.27),
    "li": (0.0, 0.33, 0.17),
    "met1": (0.04, 0.29, 0.14),
}

# The generator places a device by the corner of its own bounding box, which
# lies lower when the gate contact is below the channel. These are the offsets
# from the channel's left end and lower edge to that corner, and the span of
# the met1 gate pad beyond the channel.
CORNER = {("n", False): (0.29, 0.13), ("n", True): (0.29, 0.44),
          ("p", False): (0.47, 0.31), ("p", True): (0.47, 0.5)}
GATE_PAD = {"n": (0.16, 0.39), "p": (0.205, 0.435)}


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    w: float
    l: float
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return MOSFETS[self.model]["polarity"]


@dataclass(frozen=True)
class Site:
    name: str
    model: str
    w: float
    l: float
    left: str
    gate: str
    right: str
    x: float = 0.0
    dummy: bool = False
    y: float = 0.0
    below: bool = False

    @property
    def polarity(self):
        return MOSFETS[self.model]["polarity"]

    @property
    def x1(self):
        return snap(self.x - self.l / 2)

    @property
    def x2(self):
        return snap(self.x + self.l / 2)

    def mirrored(self):
        return replace(self, left=self.right, right=self.left)

    def terminal(self, side):
        top = snap(self.y + self.w)
        if side == "left":
            return Box(snap(self.x1 - 0.26), self.y, snap(self.x1 - 0.03), top)
        if side == "right":
            return Box(snap(self.x2 + 0.03), self.y, snap(self.x2 + 0.26), top)
        half = max(self.l / 2 - 0.02, 0.145)
        near, far = GATE_PAD[self.polarity]
        if self.below:
            return Box(snap(self.x - half), snap(self.y - far), snap(self.x + half), snap(self.y - near))
        return Box(snap(self.x - half), snap(top + near), snap(self.x + half), snap(top + far))

    # Layout.mosfet puts every gate contact above the channel, so a site writes its own device
    def draw(self, layout):
        check_mosfet(self.name, self.model, self.w, self.l)
        right, down = CORNER[self.polarity, self.below]
        x, y = snap(self.x1 - right), snap(self.y - down)
        top, bottom = (0, 1) if self.below else (1, 0)
        layout.lines.append(f"box {x}um {y}um {x}um {y}um")
        layout.lines.append(f"magic::gencell sky130::sky130_fd_pr__{self.model} {self.name} "
                            f"w {self.w} l {self.l} nf 1 m 1 guard 0 topc {top} botc {bottom} full_metal 1")


@dataclass(frozen=True)
class Pin:
    net: str
    channel: str
    x1: float
    x2: float
    y: float
    side: str
    landing: float | None = None

    @property
    def x(self):
        return snap((self.x1 + self.x2) / 2)


def oriented(transistor, flipped=False):
    left, right = (transistor.drain, transistor.source) if flipped else (transistor.source, transistor.drain)
    return Site(transistor.name, transistor.model, transistor.w, transistor.l, left, transistor.gate, right)


def pads_clear(left, right):
    for trim, floor, space in CONTACT_PADS.values():
        gap = SHARED_SPACE + (left - max(left - trim, floor)) / 2 + (right - max(right - trim, floor)) / 2
        if round(gap, 6) < space:
            return False
    return True


def can_share(left, right):
    return (left.right == right.left and left.model == right.model and left.w == right.w
            and pads_clear(left.l, right.l))


def spacing(left, right):
    if can_share(left, right):
        return SHARED_SPACE
    return DEVICE_SPACE if left.model == right.model else MODEL_SPACE


# a dummy repeats the length of the device beside it up to 1 um, so their gate
# contacts keep spacing, and a dummy beside a long delay device stays short
def dummy(end, polarity, name):
    supply = SUPPLY[polarity]
    return Site(name, end.model, end.w, min(end.l, DUMMY_LENGTH_MAX), supply, supply, supply, dummy=True)


@lru_cache(maxsize=None)
def gate_orders(transistors, polarity):
    # every order and flip of one gate's devices; most shares, then most equal
    # nets side by side, then most supply ends, and all orders that tie
    supply = SUPPLY[polarity]
    sites = {(index, flip): oriented(transistor, flip)
             for index, transistor in enumerate(transistors) for flip in (False, True)}
    pairs = {(a, b): (can_share(sites[a], sites[b]), sites[a].right == sites[b].left)
             for a in sites for b in sites if a[0] != b[0]}
    starts = {key: can_share(dummy(site, polarity, "left"), site) for key, site in sites.items()}
    ends = {key: can_share(site, dummy(site, polarity, "right")) for key, site in sites.items()}

    best, best_score = [], None
    for order in permutations(range(len(transistors))):
        for flips in product((False, True), repeat=len(order)):
            keys = list(zip(order, flips))
            shares = starts[keys[0]] + ends[keys[-1]]
            meets = 0
            for a, b in zip(keys, keys[1:]):
                shared, met = pairs[a, b]
                shares += shared
                meets += met
            found = (shares, meets, (sites[keys[0]].left == supply) + (sites[keys[-1]].right == supply))
            if best_score is None or found > best_score:
                best, best_score = [], found
            if found == best_score:
                best.append(tuple(sites[key] for key in keys))
    return tuple(best)


def mirrored(block):
    return [site.mirrored() for site in reversed(block)]


def lay(block, start):
    # sites of one block from the left end of the first channel
    placed, x = [], start
    for index, site in enumerate(block):
        if index:
            x += spacing(block[index - 1], site)
        placed.append(replace(site, x=snap(x + site.l / 2)))
        x += site.l
    return placed


def length(block):
    return snap(sum(site.l for site in block) + sum(spacing(a, b) for a, b in zip(block, block[1:])))


def nets_along(block):
    # source, drain and gate nets of a block with their x from its left end
    found = []
    for site in lay(block, 0.0):
        found.append(("gate", site.gate, site.x1, site.x2))
        for side, net in (("left", site.left), ("right", site.right)):
            column = site.terminal(side).cx
            found.append(("diffusion", net, column, column))
    return found


def offsets(nblock, pblock):
    # where the pfet block may start against the nfet block: ends or centres
    # aligned, or a source, drain or gate net of both blocks over itself
    candidates = {0.0, snap(length(nblock) - length(pblock)), snap((length(nblock) - length(pblock)) / 2)}
    nets = nets_along(pblock)
    for kind, net, x1, x2 in nets_along(nblock):
        for other_kind, other, y1, y2 in nets:
            if kind == other_kind and net == other and net not in SUPPLY.values():
                candidates.add(snap((x1 + x2) / 2 - (y1 + y2) / 2))
    return sorted(candidates)


def alignment(nblock, pblock, offset):
    # gate stubs of different nets that cannot stand clear of each other
    # count against, gate pads of one net over each other and sources or
    # drains of one net in one column count for
    crossings = meetings = 0
    pnets = [(kind, net, snap(x1 + offset), snap(x2 + offset)) for kind, net, x1, x2 in nets_along(pblock)]
    for kind, net, x1, x2 in nets_along(nblock):
        for other_kind, other, y1, y2 in pnets:
            if kind != other_kind:
                continue
            if kind == "diffusion":
                meetings += net == other and net not in SUPPLY.values() and x1 == y1
                continue
            low, high = snap(x1 + STUB / 2), snap(x2 - STUB / 2)
            other_low, other_high = snap(y1 + STUB / 2), snap(y2 - STUB / 2)
            apart = max(other_high - low, high - other_low)
            if net == other:
                meetings += max(low, other_low) <= min(high, other_high)
            elif round(apart, 6) < STUB_SPACE:
                crossings += 1
    overhang = abs(offset) + abs(length(nblock) - length(pblock) - offset)
    return meetings - 3 * crossings, -overhang


@dataclass
class Option:
    nblock: list
    pblock: list
    offset: float
    score: tuple
    mirrors: int


def options(column):
    # every pairing of the tied orders of both polarities, each as given or mirrored
    norders, porders = column
    found = []
    for norder, porder in product(norders or [()], porders or [()]):
        for nflip, pflip in product((False, True), repeat=2):
            if (nflip and not norder) or (pflip and not porder):
                continue
            nblock = mirrored(norder) if nflip else list(norder)
            pblock = mirrored(porder) if pflip else list(porder)
            if nblock and pblock:
                scored = [(alignment(nblock, pblock, offset), offset) for offset in offsets(nblock, pblock)]
                score, offset = max(scored, key=lambda item: (item[0], -abs(item[1])))
            else:
                score, offset = (0.0, 0.0), 0.0
            found.append(Option(nblock, pblock, offset, score, nflip + pflip))
    return found


def choose(columns):
    # most shares between columns, then the best alignment inside them, then fewest mirrors
    choices = [options(column) for column in columns]

    def shares(before, after):
        count = 0
        for a, b in ((before.nblock, after.nblock), (before.pblock, after.pblock)):
            count += bool(a and b and can_share(a[-1], b[0]))
        return count

    best = {index: ((0, option.score[0], -option.mirrors), [option]) for index, option in enumerate(choices[0])}
    for found in choices[1:]:
        current = {}
        for index, option in enumerate(found):
            paths = []
            for value, path in best.values():
                gained = (value[0] + shares(path[-1], option), value[1] + option.score[0],
                          value[2] - option.mirrors)
                paths.append((gained, path + [option]))
            current[index] = max(paths, key=lambda item: item[0])
        best = current
    return max(best.values(), key=lambda item: item[0])[1]


class DeviceRow:
    def __init__(self, sites, polarity):
        if not sites:
            raise ParameterError(f"row: the {polarity}fet row needs at least one device")
        self.polarity = polarity
        self.supply = SUPPLY[polarity]
        self.sites = list(sites)
        self.shared = [can_share(a, b) and round(b.x1 - a.x2, 6) == SHARED_SPACE
                       for a, b in zip(self.sites, self.sites[1:])]

    @property
    def x1(self):
        return self.sites[0].x1

    @property
    def x2(self):
        return self.sites[-1].x2

    @property
    def bottom(self):
        return min(site.y for site in self.sites)

    @property
    def top(self):
        return max(snap(site.y + site.w) for site in self.sites)

    @property
    def pads(self):
        boxes = [site.terminal("gate") for site in self.sites]
        return min(box.y1 for box in boxes), max(box.y2 for box in boxes)

    def moved(self, y, below):
        return DeviceRow([replace(site, y=snap(y), below=below) for site in self.sites], self.polarity)

    def terminals(self):
        # (site, side, net) with a shared source or drain listed once
        found = []
        for site, shared in zip(self.sites, [False] + self.shared):
            if not shared:
                found.append((site, "left", site.left))
            found.append((site, "gate", site.gate))
            found.append((site, "right", site.right))
        return found

    def draw(self, layout):
        for site in self.sites:
            site.draw(layout)
            if site.dummy:
                bridge(layout, site, "left" if site is self.sites[0] else "right")


def bridge(layout, site, side):
    # the dummy's gate pad joins its outer source or drain on met1
    column, pad = site.terminal(side), site.terminal("gate")
    if site.below:
        layout.rect("m1", column.x1, pad.y1, column.x2, column.y1)
    else:
        layout.rect("m1", column.x1, column.y2, column.x2, pad.y2)
    if side == "left":
        layout.rect("m1", column.x1, pad.y1, pad.x2, pad.y2)
    else:
        layout.rect("m1", pad.x1, pad.y1, column.x2, pad.y2)


def arrange(columns, ports=()):
    # Columns move, alone or in runs of up to four, while that lowers the
    # largest number of nets that cross one place of the cell and then their
    # total length. A port counts as running to the nearer edge.
    supplies = set(SUPPLY.values())
    nets, widths = [], []
    for norders, porders in columns:
        sites = [site for order in norders[:1] + porders[:1] for site in order]
        nets.append({net for site in sites for net in (site.left, site.gate, site.right)} - supplies)
        widths.append(max(length(order) for order in norders[:1] + porders[:1]) + DEVICE_SPACE)
    ports = set(ports) - supplies

    def cost(order):
        spans, x = {}, 0.0
        for index in order:
            middle = x + widths[index] / 2
            for net in nets[index]:
                low, high = spans.get(net, (middle, middle))
                spans[net] = (min(low, middle), max(high, middle))
            x += widths[index]
        events = []
        for net, (low, high) in spans.items():
            if net in ports:
                low, high = (0.0, high) if low < x - high else (low, x)
            if high > low:
                events += [(low, 1), (high, -1)]
        crossing = most = 0
        for _, step in sorted(events, key=lambda event: (event[0], event[1])):
            crossing += step
            most = max(most, crossing)
        return most, round(sum(high - low for low, high in spans.values()), 6)

    order = list(range(len(columns)))
    best = cost(order)
    improved = True
    while improved:
        improved = False
        for size in (1, 2, 3, 4):
            for start in range(len(order) - size + 1):
                run, rest = order[start:start + size], order[:start] + order[start + size:]
                for place in range(len(rest) + 1):
                    if place == start:
                        continue
                    trial = rest[:place] + run + rest[place:]
                    found = cost(trial)
                    if found < best:
                        order, best, improved = trial, found, True
                        break
                if improved:
                    break
            if improved:
                break
    return [columns[index] for index in order]


class Stack:
    # nfet row below, pfet row above, each column one instance's devices
    def __init__(self, columns, ports=()):
        chosen = choose(arrange(columns, ports))
        frontier = {"n": None, "p": None}
        placed = {"n": [], "p": []}
        for option in chosen:
            starts = self.starts(option, frontier)
            for polarity, block in (("n", option.nblock), ("p", option.pblock)):
                if block:
                    sites = lay(block, starts[polarity])
                    placed[polarity].extend(sites)
                    frontier[polarity] = sites[-1]
        if not placed["n"] or not placed["p"]:
            missing = "n" if not placed["n"] else "p"
            raise ParameterError(f"row: the {missing}fet row needs at least one device")

        rows = {}
        for polarity, sites in placed.items():
            first, last = sites[0], sites[-1]
            left = dummy(first, polarity, f"dummy_{polarity}_left")
            right = dummy(last, polarity, f"dummy_{polarity}_right")
            left = replace(left, x=snap(first.x1 - spacing(left, first) - left.l / 2))
            right = replace(right, x=snap(last.x2 + spacing(last, right) + right.l / 2))
            rows[polarity] = DeviceRow([left] + sites + [right], polarity)
        shift = -min(row.x1 for row in rows.values())
        self.nrow = DeviceRow([replace(site, x=snap(site.x + shift)) for site in rows["n"].sites], "n")
        self.prow = DeviceRow([replace(site, x=snap(site.x + shift)) for site in rows["p"].sites], "p")

    @staticmethod
    def starts(option, frontier):
        # each row may start at the exact pitch of a shared diffusion or from
        # its unshared spacing on, and the pfet block keeps to the column's
        # offset within the tolerance
        reach = {}
        for polarity, block in (("n", option.nblock), ("p", option.pblock)):
            last = frontier[polarity]
            if not block:
                continue
            if last is None:
                reach[polarity] = (None, None)
                continue
            unshared = DEVICE_SPACE if last.model == block[0].model else MODEL_SPACE
            exact = snap(last.x2 + SHARED_SPACE) if can_share(last, block[0]) else None
            reach[polarity] = (exact, snap(last.x2 + unshared))
        if len(reach) == 1:
            polarity, (exact, free) = next(iter(reach.items()))
            return {polarity: next((value for value in (exact, free) if value is not None), 0.0)}

        offset = option.offset
        (nexact, nfree), (pexact, pfree) = reach["n"], reach["p"]
        start = latest(nfree, None if pfree is None else snap(pfree - offset)) or 0.0
        choices = [(start, snap(start + offset))]
        if nexact is not None:
            choices.append((nexact, latest(snap(nexact + offset), pfree)))
        if pexact is not None:
            choices.append((latest(snap(pexact - offset), nfree), pexact))
        if nexact is not None and pexact is not None:
            choices.append((nexact, pexact))
        nlength, plength = length(option.nblock), length(option.pblock)

        def cost(choice):
            nstart, pstart = choice
            ends = sorted((nstart + nlength, pstart + plength))
            return round(ends[1], 6), round(ends[0], 6), round(abs(pstart - nstart - offset), 6)

        allowed = [choice for choice in choices if round(abs(choice[1] - choice[0] - offset), 6) <= ALIGN_TOLERANCE]
        nstart, pstart = min(allowed, key=cost)
        return {"n": nstart, "p": pstart}


def latest(*values):
    given = [value for value in values if value is not None]
    return max(given) if given else None


def assign_tracks(spans, below=None):
    # left edge: each track takes the leftmost nets that fit, and a net waits
    # until every net that must lie below it has a track
    below = below or {}
    tracks = {}
    remaining = sorted(spans, key=lambda net: (spans[net][0], spans[net][1], net))
    index = 0
    while remaining:
        ready = [net for net in remaining if all(other in tracks for other in below.get(net, ()))]
        if not ready:
            names = sorted({net if isinstance(net, str) else net[0] for net in remaining})
            raise ParameterError(f"tracks: the stubs of {', '.join(names)} cross each other")
        end = None
        for net in ready:
            x1, x2 = spans[net]
            if end is None or round(x1 - end, 6) >= TRACK_SPACE:
                tracks[net] = index
                end = x2
        remaining = [net for net in remaining if net not in tracks]
        index += 1
    return tracks


class Router:
    # channel A lies below the nfets, M between the rows and D above the pfets;
    # met1 stubs reach met2 tracks, and met3 jumpers join a net's channels
    CHANNELS = ("A", "M", "D")

    def __init__(self, pins, ports, edges):
        self.pins = list(pins)
        self.ports = list(ports)
        self.edges = edges
        self.nets = {}
        for pin in self.pins:
            self.nets.setdefault(pin.net, []).append(pin)
        self.stubs = {}
        self.place_stubs()
        self.separate_stubs()

        # jumpers, nets with the fewest landings first
        self.jumpers = {}
        needing = [net for net, pins in self.nets.items()
                   if len({pin.channel for pin in pins}) > 1 or net in SUPPLY.values()]
        needing.sort(key=lambda net: (len(self.landings(net)), min(self.stubs[pin] for pin in self.nets[net]), net))
        for net in needing:
            self.jumpers[net] = self.jumper(net)

        # a net whose stubs in M block each other in a cycle gets a dogleg:
        # its stubs from below and from above take a track each, joined by its jumper
        self.split = set()
        while True:
            self.plan_spans()
            try:
                self.tracks = {channel: assign_tracks(self.spans[channel], self.below if channel == "M" else None)
                               for channel in self.CHANNELS}
                break
            except ParameterError:
                net = self.dogleg()
                self.split.add(net)
                if net not in self.jumpers:
                    self.jumpers[net] = self.jumper(net)

    def part(self, pin):
        if pin.channel == "M" and pin.net in self.split:
            return pin.net, pin.side
        return pin.net, ""

    def plan_spans(self):
        self.spans = {channel: {} for channel in self.CHANNELS}
        for net, pins in self.nets.items():
            x = self.jumpers.get(net)
            parts = {}
            for pin in pins:
                if not self.lands(pin):
                    parts.setdefault((pin.channel, self.part(pin)), []).append(pin)
            for (channel, key), loose in parts.items():
                points = [(self.stubs[pin], VIA_REACH) for pin in loose]
                if x is not None:
                    points.append((x, JUMPER_REACH))
                elif len(loose) < 2 and net not in self.ports:
                    continue
                self.spans[channel][key] = extent(points)

        # a port runs on to the nearer edge of the cell
        self.sides = {}
        edges = self.edges
        for net in self.ports:
            if net in SUPPLY.values() or net not in self.nets:
                continue
            held = [(channel, key) for channel in self.CHANNELS for key in self.spans[channel] if key[0] == net]
            if not held:
                held = [("M", (net, ""))]
                self.spans["M"][net, ""] = extent([(self.jumpers[net], JUMPER_REACH)])
            left = min(self.spans[channel][key][0] for channel, key in held) - edges[0]
            right = edges[1] - max(self.spans[channel][key][1] for channel, key in held)
            if left <= right:
                channel, key = min(held, key=lambda item: self.spans[item[0]][item[1]][0])
                self.spans[channel][key] = (edges[0], self.spans[channel][key][1])
                self.sides[net] = (channel, key, "left")
            else:
                channel, key = max(held, key=lambda item: self.spans[item[0]][item[1]][1])
                self.spans[channel][key] = (self.spans[channel][key][0], edges[1])
                self.sides[net] = (channel, key, "right")

        # in M a stub from below must end under a stub from above in its column
        self.below = {}
        for upper, lower in self.crossings():
            self.below.setdefault(self.part(upper), set()).add(self.part(lower))

    def crossings(self):
        stubs = [pin for pin in self.pins if pin.channel == "M"]
        return [(upper, lower) for upper in stubs for lower in stubs
                if upper.side == "above" and lower.side == "below" and upper.net != lower.net
                and round(abs(self.stubs[upper] - self.stubs[lower]), 6) < STUB_SPACE]

    def dogleg(self):
        # the shortest net on a cycle of stubs that has stubs on both sides
        for net in sorted(self.cycle(), key=lambda net: (self.span(net), net)):
            sides = {pin.side for pin in self.nets[net] if pin.channel == "M"}
            if net not in self.split and sides == {"above", "below"}:
                return net
        raise ParameterError(f"tracks: the stubs of {', '.join(sorted(self.cycle()))} cross each other")

    def cycle(self):
        # nets on the first cycle that a depth-first walk of the order finds
        done, path = set(), []

        def visit(key):
            path.append(key)
            for lower in sorted(self.below.get(key, ())):
                if lower in path:
                    return path[path.index(lower):]
                if lower not in done:
                    found = visit(lower)
                    if found:
                        return found
            path.pop()
            done.add(key)
            return None

        for key in sorted(self.below):
            found = None if key in done else visit(key)
            if found:
                return {net for net, _ in found}
        return set()

    def span(self, net):
        xs = [self.stubs[pin] for pin in self.nets[net] if pin.channel == "M"]
        return max(xs) - min(xs)

    def count(self, channel):
        return len(set(self.tracks[channel].values()))

    def place_stubs(self):
        # a gate stub stands where its pad meets a pad of its net on the other
        # side, or else in the pad as near to the rest of its net as it can
        for pin in self.pins:
            if pin.x1 == pin.x2:
                self.stubs[pin] = pin.x1
        for pin in self.pins:
            if pin in self.stubs:
                continue
            low, high = reach(pin)
            rest = [other for other in self.nets[pin.net] if other is not pin]
            for other in rest:
                if other.channel == "M" and other.side != pin.side and other.x1 != other.x2:
                    other_low, other_high = reach(other)
                    if max(low, other_low) <= min(high, other_high):
                        low, high = max(low, other_low), min(high, other_high)
                        rest = [item for item in rest if item is not other]
                        break
            target = sum(item.x for item in rest) / len(rest) if rest else (low + high) / 2
            self.stubs[pin] = snap(min(max(target, low), high))

    def separate_stubs(self):
        # push two crossing gate stubs apart inside their pads while that
        # lowers the number of crossings
        improved = True
        while improved:
            improved = False
            count = len(self.crossings())
            for upper, lower in self.crossings():
                kept = self.stubs[upper], self.stubs[lower]
                for first, second in ((upper, lower), (lower, upper)):
                    self.stubs[first] = min(max(self.stubs[first], snap(self.stubs[second] + STUB_SPACE)),
                                            reach(first)[1])
                    self.stubs[second] = max(min(self.stubs[second], snap(self.stubs[first] - STUB_SPACE)),
                                             reach(second)[0])
                    if len(self.crossings()) < count:
                        improved = True
                        break
                    self.stubs[upper], self.stubs[lower] = kept
                if improved:
                    break

    def landings(self, net):
        return {pin.x1 for pin in self.nets[net] if pin.landing is not None}

    def lands(self, pin):
        return pin.landing is not None and self.jumpers.get(pin.net) == pin.x1

    def jumper(self, net):
        pins = self.nets[net]

        def cost(x):
            total = 0.0
            for channel in self.CHANNELS:
                loose = [self.stubs[pin] for pin in pins
                         if pin.channel == channel and not (pin.landing is not None and pin.x1 == x)]
                if loose:
                    total += TRACK_PITCH * 4 + max(loose + [x]) - min(loose + [x])
            return total

        candidates = sorted(self.landings(net) | {self.stubs[pin] for pin in pins}, key=lambda x: (cost(x), x))
        for x in candidates:
            if self.free(x):
                return x
        # else the nearest free column beside the net
        start = candidates[0]
        for step in range(1, 10000):
            for x in (snap(start - step * 0.05), snap(start + step * 0.05)):
                if self.free(x):
                    return x
        raise ParameterError(f"tracks: no column is free for the jumper of {net}")

    def free(self, x):
        return all(round(abs(x - other), 6) >= JUMPER_SPACE for other in self.jumpers.values())

    def draw(self, layout, levels, rails):
        groups = {}
        for pin in self.pins:
            key = self.part(pin)
            if self.lands(pin) or key not in self.tracks[pin.channel]:
                continue
            y = levels[pin.channel](self.tracks[pin.channel][key])
            x = self.stubs[pin]
            layout.wire("m1", x, pin.y, x, y, STUB)
            groups.setdefault((pin.channel, key, y), set()).add(x)

        # stubs of one net nearer than a via's spacing share one via and a met1 bar
        for (_, _, y), columns in groups.items():
            columns = sorted(columns)
            for index, x in enumerate(columns):
                if index and round(x - columns[index - 1], 6) < STUB_SPACE:
                    layout.rect("m1", columns[index - 1] - 0.13, y - 0.16, x + 0.13, y + 0.16)
                else:
                    layout.via1(x, y)

        for net, x in self.jumpers.items():
            ends = []
            for channel in self.CHANNELS:
                for key, index in self.tracks[channel].items():
                    if key[0] == net:
                        y = levels[channel](index)
                        layout.via2(x, y)
                        ends.append(y)
            landed = [pin.landing for pin in self.nets[net] if self.lands(pin)]
            if net in rails:
                landed.append(rails[net])
            for y in landed:
                layout.via1(x, y)
                layout.via2(x, y)
            ends.extend(landed)
            layout.wire("m3", x, min(ends), x, max(ends), JUMPER)

        for channel in self.CHANNELS:
            for key, index in self.tracks[channel].items():
                x1, x2 = self.spans[channel][key]
                y = levels[channel](index)
                layout.wire("m2", x1, y, x2, y, TRACK_WIDTH)

        for net, (channel, key, side) in self.sides.items():
            y = levels[channel](self.tracks[channel][key])
            edge = self.edges[0] if side == "left" else self.edges[1]
            inner = snap(edge + LABEL) if side == "left" else snap(edge - LABEL)
            box = Box(min(edge, inner), snap(y - TRACK_WIDTH / 2), max(edge, inner), snap(y + TRACK_WIDTH / 2))
            layout.label(net, "m2", box, self.ports.index(net) + 1)


def reach(pin):
    return snap(pin.x1 + STUB / 2), snap(pin.x2 - STUB / 2)


def extent(points):
    return snap(min(x - half for x, half in points)), snap(max(x + half for x, half in points))


def pins(nrow, prow):
    # sources and drains off the supply and every gate but a dummy's
    found = []
    for row, channel in ((nrow, "A"), (prow, "D")):
        for site, side, net in row.terminals():
            box = site.terminal(side)
            if side == "gate":
                if site.dummy:
                    continue
                found.append(Pin(net, "M", box.x1, box.x2, box.cy, "above" if site.below else "below"))
            elif net != row.supply:
                start, side = (box.y1, "above") if channel == "A" else (box.y2, "below")
                found.append(Pin(net, channel, box.cx, box.cx, start, side, box.cy))
    return found


class Floorplan:
    # rows, channels and rings from the bottom: ptap rail, channel A, nfet row,
    # channel M across the bare sides of both rings, pfet row, channel D, ntap rail
    def __init__(self, stack, ports):
        self.nrow = stack.nrow.moved(0.0, below=False)
        x1 = snap(min(stack.nrow.x1, stack.prow.x1) - RING_CLEARANCE)
        x2 = snap(max(stack.nrow.x2, stack.prow.x2) + RING_CLEARANCE)
        edges = (snap(x1 - RING - NWELL_ENCLOSURE), snap(x2 + RING + NWELL_ENCLOSURE))

        trial = Router(pins(self.nrow, stack.prow.moved(0.0, below=True)), ports, edges)
        counts = {channel: trial.count(channel) for channel in Router.CHANNELS}

        pads_top = self.nrow.pads[1]
        bar_top = snap(pads_top + BAR_CLEARANCE)
        bar_bottom = snap(bar_top + 2 * RING + BAR_SPACE)
        gate_first = snap(pads_top + GATE_TRACK)
        gate_last = snap(gate_first + (counts["M"] - 1) * TRACK_PITCH) if counts["M"] else gate_first
        pads_bottom = max(snap(bar_bottom + BAR_CLEARANCE), snap(gate_last + GATE_TRACK))
        self.prow = stack.prow.moved(snap(pads_bottom + GATE_PAD["p"][1]), below=True)

        below_first = snap(self.nrow.bottom - FIRST_TRACK)
        above_first = snap(self.prow.top + FIRST_TRACK)
        self.levels = {
            "A": lambda index: snap(below_first - index * TRACK_PITCH),
            "M": lambda index: snap(gate_first + index * TRACK_PITCH),
            "D": lambda index: snap(above_first + index * TRACK_PITCH),
        }
        bottom = (snap(self.levels["A"](counts["A"] - 1) - TRACK_MARGIN) if counts["A"]
                  else snap(self.nrow.bottom - ROW_CLEARANCE))
        top = (snap(self.levels["D"](counts["D"] - 1) + TRACK_MARGIN) if counts["D"]
               else snap(self.prow.top + ROW_CLEARANCE))
        self.rings = {
            "n": GuardRing(TAP["n"], Box(x1, bottom, x2, bar_top), SUPPLY["n"], RING, bare="north"),
            "p": GuardRing(TAP["p"], Box(x1, bar_bottom, x2, top), SUPPLY["p"], RING, bare="south"),
        }
        self.router = Router(pins(self.nrow, self.prow), ports, edges)
        self.ports = list(ports)

    def draw(self, layout):
        rails = {ring.supply: ring.rail.cy for ring in self.rings.values()}
        for row in (self.nrow, self.prow):
            row.draw(layout)
            ring = self.rings[row.polarity]
            ring.draw(layout)
            for site, side, net in row.terminals():
                if side != "gate" and net == row.supply:
                    box = site.terminal(side)
                    if row.polarity == "n":
                        layout.wire("m1", box.cx, box.y1, box.cx, ring.inner.y1, STUB)
                    else:
                        layout.wire("m1", box.cx, box.y2, box.cx, ring.inner.y2, STUB)
        self.router.draw(layout, self.levels, rails)
        for ring in self.rings.values():
            ring.label(layout, self.ports.index(ring.supply) + 1)
        return layout
