from aarcell.guard_ring import GuardRing
from aarcell.layout import Box, Layout
from aarcell.rules import MOSFETS, ParameterError, check_mosfet, snap
from aarcell.templates import render

DEVICE_SPACE = 1.65
RING = 0.5
RING_CLEARANCE = 1.0
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.26
FIRST_TRACK = 0.6
STUB = 0.23
PORT_OVERHANG = 1.5
DEVICES_MAX = 64


def interleave(counts):
    total = sum(counts)
    credit = [0] * len(counts)
    order = []
    for _ in range(total):
        for group, count in enumerate(counts):
            credit[group] += count
        pick = max(range(len(counts)), key=lambda group: (credit[group], -group))
        credit[pick] -= total
        order.append(pick)
    return order


def arrangement(counts):
    # with at most one odd group the row mirrors about its middle, so every
    # group shares the row's centroid; otherwise the groups are only spread
    odd = [group for group, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        return interleave(counts)
    half = interleave([count // 2 for count in counts])
    return half + odd + half[::-1]


class Mirror:
    def __init__(self, device, w, l, ratios, fingers=1, name="mirror", kit="sky130"):
        check_mosfet(name, device, w, l)
        if len(ratios) < 2:
            raise ParameterError(f"{name}.ratios: a mirror needs a reference and at least one output")
        for ratio in ratios:
            if not isinstance(ratio, int) or ratio < 1:
                raise ParameterError(f"{name}.ratios: {ratio!r} is not a whole number of units")
        if not isinstance(fingers, int) or fingers < 1:
            raise ParameterError(f"{name}.fingers: {fingers!r} is not a whole number of devices")
        if sum(ratios) * fingers > DEVICES_MAX:
            raise ParameterError(f"{name}.ratios: {sum(ratios) * fingers} devices in one row, more than {DEVICES_MAX}")
        self.name = name
        self.kit = kit
        self.device = device
        self.w = w
        self.l = l
        self.ratios = list(ratios)
        self.fingers = fingers
        self.order = arrangement([ratio * fingers for ratio in ratios])
        self.layout = Layout(name, kit)

    @property
    def polarity(self):
        return MOSFETS[self.device]["polarity"]

    @property
    def rail(self):
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def groups(self):
        return ["IN"] + [f"OUT{index}" for index in range(1, len(self.ratios))]

    @property
    def ports(self):
        return self.groups + [self.rail]

    def units(self):
        count = {}
        names = []
        for group in self.order:
            net = self.groups[group]
            count[net] = count.get(net, 0) + 1
            names.append((f"{net.lower()}_{count[net]}", net))
        return names

    def netlist(self):
        devices = [{"name": name.upper(), "drain": net} for name, net in self.units()]
        return render("mirror.sp.j2", name=self.name, ports=self.ports, rail=self.rail,
                      model=self.device, w=self.w, l=self.l, devices=devices,
                      size={"model": self.device, "w": self.w, "l": self.l})

    def draw(self):
        lay = self.layout
        pitch = snap(self.l + DEVICE_SPACE)
        row = [("dummy_left", None)] + self.units() + [("dummy_right", None)]
        placed = [(lay.mosfet(name, self.device, self.w, self.l, index * pitch, 0), net)
                  for index, (name, net) in enumerate(row)]
        first, last = placed[0][0], placed[-1][0]

        tracks = {net: snap(-FIRST_TRACK - index * TRACK_PITCH) for index, net in enumerate(self.groups)}
        gate_top = first.terminal("gate").y2
        inner = Box(snap(first.x - self.l / 2 - RING_CLEARANCE), snap(tracks[self.groups[-1]] - 0.75),
                    snap(last.x + self.l / 2 + RING_CLEARANCE), snap(gate_top + 0.75))
        kind = "ptap" if self.polarity == "n" else "ntap"
        ring = GuardRing(kind, inner, self.rail, RING).draw(lay)

        # dummies tied off to the rail, sources to the rail, drains to tracks
        reach = {net: [] for net in self.groups}
        for device, net in placed:
            left, right, gate = (device.terminal(side) for side in ("left", "right", "gate"))
            lay.wire("m1", left.cx, left.y2, left.cx, ring.inner.y1, STUB)
            if net is None:
                lay.wire("m1", right.cx, right.y2, right.cx, ring.inner.y1, STUB)
                lay.wire("m1", gate.cx, gate.y1, gate.cx, ring.inner.y2, STUB)
                continue
            lay.wire("m1", right.cx, right.y2, right.cx, tracks[net], STUB)
            lay.via1(right.cx, tracks[net])
            reach[net].append(right.cx)

        # common gate bar over the real devices
        gates = [device.terminal("gate") for device, net in placed if net is not None]
        lay.rect("m1", gates[0].x1, gates[0].y1, gates[-1].x2, gates[0].y2)

        # diode connection through the gap right of the first reference device
        reference = next(device for device, net in placed if net == "IN")
        jumper = snap(reference.x + self.l / 2 + DEVICE_SPACE / 2)
        lay.wire("m1", jumper, gates[0].y2, jumper, tracks["IN"], STUB)
        lay.via1(jumper, tracks["IN"])
        reach["IN"].append(jumper)

        port_x = snap(ring.outer.x2 + PORT_OVERHANG)
        for index, net in enumerate(self.groups):
            y = tracks[net]
            lay.wire("m2", min(reach[net]) - 0.16, y, port_x, y, TRACK_WIDTH)
            lay.label(net, "m2", Box(snap(port_x - 0.3), snap(y - 0.13), port_x, snap(y + 0.13)), index + 1)
        ring.label(lay, len(self.groups) + 1)
        return lay

    def build(self, folder, gds):
        return self.draw().build(folder, gds)
