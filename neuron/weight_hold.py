from pathlib import Path

from aarcell import GuardRing, Layout, render
from aarcell.layout import Box
from aarcell.rules import ParameterError, check_logic_mosfet, check_mim, snap
from aarcell.templates import write_view

TEMPLATES = Path(__file__).parent / "templates"

PORTS = ["LINE", "W", "SEL", "VMID", "VDD", "VSS"]

DEFAULTS = {
    "inverter_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.15},
    "inverter_p": {"model": "pfet_01v8", "w": 0.42, "l": 0.35},
    "line_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.15},
    "line_p": {"model": "pfet_01v8", "w": 0.42, "l": 0.35},
    "cap_n": {"model": "nfet_01v8", "w": 0.55, "l": 1.0},
    "mid_n": {"model": "nfet_01v8", "w": 0.42, "l": 0.15},
    "leak_p": {"model": "pfet_01v8", "w": 0.42, "l": 2.0},
    "capacitor": {"model": "cap_mim_m3_1", "w": 22.2, "l": 22.2},
}

RING = 0.5
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.26
STUB = 0.23
DEVICE_SPACE = 1.65


class WeightHold:
    name = "weight_hold"

    def __init__(self, kit="sky130", **sizes):
        unknown = set(sizes) - set(DEFAULTS)
        if unknown:
            raise ParameterError(f"weight_hold: unknown parameter {sorted(unknown)[0]!r}")
        self.kit = kit
        self.sizes = {key: dict(value, **sizes.get(key, {})) for key, value in DEFAULTS.items()}
        for key, size in self.sizes.items():
            if key == "capacitor":
                check_mim(key, size["model"], size["w"], size["l"])
            else:
                check_logic_mosfet(key, size["model"], size["w"], size["l"])
        self.layout = Layout(self.name, kit)

    def place(self, row, x, placed):
        previous = None
        for name, size, left, right, gate in row:
            if previous is not None:
                x = snap(x + previous / 2 + size["l"] / 2 + DEVICE_SPACE)
            device = self.layout.mosfet(name, size["model"], size["w"], size["l"], x, 0)
            placed.append((device, left, right, gate))
            previous = size["l"]
        return snap(x + previous / 2 + 1.0)

    def netlist(self):
        return render("weight_hold.sp.j2", [TEMPLATES], **self.sizes)

    def draw(self):
        lay = self.layout
        s = self.sizes
        dummy_n = s["inverter_n"]
        dummy_p = s["inverter_p"]

        # nfet row and pfet row share the channel line y = 0
        nrow = [("dummy_n_left", dummy_n, "VSS", "VSS", "VSS"),
                ("inverter_n", s["inverter_n"], "VSS", "SELB", "SEL"),
                ("mid_n", s["mid_n"], "VMID", "MID", "SELB"),
                ("line_n", s["line_n"], "MID", "LINE", "SEL"),
                ("cap_n", s["cap_n"], "MID", "W", "SEL"),
                ("dummy_n_right", dummy_n, "VSS", "VSS", "VSS")]
        prow = [("dummy_p_left", dummy_p, "VDD", "VDD", "VDD"),
                ("inverter_p", s["inverter_p"], "VDD", "SELB", "SEL"),
                ("line_p", s["line_p"], "MID", "LINE", "SELB"),
                ("leak_p", s["leak_p"], "VMID", "W", "VMID"),
                ("dummy_p_right", dummy_p, "VDD", "VDD", "VDD")]

        placed = []
        nring_inner_x2 = self.place(nrow, 0.0, placed)
        pfet_x0 = snap(nring_inner_x2 + 2 * RING + 1.5 + 1.0)
        pring_inner_x2 = self.place(prow, pfet_x0, placed)

        # tracks on met2, gates above and drains and sources below
        gate_top = max(device.terminal("gate").y2 for device, *_ in placed)
        above = {net: snap(gate_top + 0.5 + index * TRACK_PITCH)
                 for index, net in enumerate(["SEL", "SELB_HIGH", "VMID_HIGH"])}
        below = {net: snap(-0.6 - index * TRACK_PITCH)
                 for index, net in enumerate(["MID", "LINE", "SELB", "VMID", "W"])}
        inner_y1 = snap(below["W"] - 0.75)
        inner_y2 = snap(above["VMID_HIGH"] + 0.75)

        nring = GuardRing("ptap", Box(-1.0, inner_y1, nring_inner_x2, inner_y2), "VSS", RING).draw(lay)
        pring = GuardRing("ntap",
                          Box(snap(pfet_x0 - 1.0), inner_y1, pring_inner_x2, inner_y2),
                          "VDD", RING).draw(lay)

        reach = {}
        for device, left, right, gate in placed:
            ring = nring if device.polarity == "n" else pring
            supply = ring.supply
            for side, net in (("left", left), ("right", right)):
                terminal = device.terminal(side)
                x = terminal.cx
                if net == supply:
                    lay.wire("m1", x, terminal.y2, x, ring.inner.y1, STUB)
                    continue
                y = below[net]
                lay.wire("m1", x, terminal.y2, x, y, STUB)
                lay.via1(x, y)
                reach.setdefault(net, []).append(x)
            terminal = device.terminal("gate")
            x = terminal.cx
            if gate == supply:
                lay.wire("m1", x, terminal.y1, x, ring.inner.y2, STUB)
                continue
            track = gate if gate == "SEL" else f"{gate}_HIGH"
            y = above[track]
            lay.wire("m1", x, terminal.y1, x, y, STUB)
            lay.via1(x, y)
            reach.setdefault(track, []).append(x)

        # m1 jumpers from a track below to its copy above
        def jumper(x, net):
            lay.wire("m1", x, below[net], x, above[f"{net}_HIGH"], STUB)
            lay.via1(x, below[net])
            lay.via1(x, above[f"{net}_HIGH"])
            reach[net].append(x)
            reach[f"{net}_HIGH"].append(x)

        inverter, neighbour = placed[1][0], placed[2][0]
        jumper(snap((inverter.x + neighbour.x) / 2), "SELB")
        leak, neighbour = placed[-2][0], placed[-1][0]
        jumper(snap((leak.terminal("right").cx + neighbour.terminal("left").cx) / 2), "VMID")

        port_x = snap(pring.outer.x2 + 1.5)
        tracks = dict(below, **above)
        for net in ("SEL", "LINE", "VMID"):
            lay.wire("m2", nring.inner.x1 + 0.3, tracks[net], port_x, tracks[net], TRACK_WIDTH)
        for net in ("MID", "SELB", "SELB_HIGH", "VMID_HIGH", "W"):
            xs = reach[net]
            lay.wire("m2", min(xs) - 0.16, tracks[net], max(xs) + 0.16, tracks[net], TRACK_WIDTH)

        # weight capacitor in its own ring below the switch
        cap = s["capacitor"]
        ring_top = snap(nring.outer.y1 - 1.8)
        cap_top = snap(ring_top - RING - 1.0)
        height = snap(cap["l"] + 0.4)
        capacitor = lay.capacitor("weight", cap["model"], cap["w"], cap["l"], -0.5, snap(cap_top - height))
        plate = capacitor.bottom_plate
        cring = GuardRing("ptap", Box(plate.x1 - 1.0, plate.y1 - 1.0, plate.x2 + 1.0, plate.y2 + 1.0), "VSS", RING)
        cring.draw(lay)

        # rings joined on met1, bottom plate to VSS through the ring
        lay.rect("m1", 0.0, cring.inner.y2, RING, nring.inner.y1)
        for x in (plate.x1 + 2.0, plate.cx, plate.x2 - 4.0):
            y = cring.sides()["south"].cy
            lay.rect("m3", x - 0.4, y - 0.25, x + 0.4, plate.y1 + 0.5)
            lay.stack(x, y, "m1", "m3")

        # top plate to the capacitor-side switch on met4, met3 and met2
        w_x = min(reach["W"])
        w_y = snap((nring.outer.y1 + cring.outer.y2) / 2)
        top = capacitor.top_plate
        lay.wire("m4", w_x, top.y2 - 0.5, w_x, w_y + 0.25, 0.5)
        lay.stack(w_x, w_y, "m2", "m4")
        lay.wire("m2", w_x, below["W"] + 0.13, w_x, w_y, 0.3)

        # ports
        for net in ("LINE", "SEL", "VMID"):
            y = tracks[net]
            lay.label(net, "m2", Box(snap(port_x - 0.3), snap(y - 0.13), port_x, snap(y + 0.13)), PORTS.index(net) + 1)
        lay.label("W", "m2", Box(snap(w_x - 0.15), snap(w_y - 0.25), snap(w_x + 0.15), snap(w_y + 0.25)), PORTS.index("W") + 1)
        pring.label(lay, PORTS.index("VDD") + 1)
        nring.label(lay, PORTS.index("VSS") + 1)
        return lay


def main(argv=None):
    write_view("python3 -m neuron.weight_hold", WeightHold, argv)


if __name__ == "__main__":
    main()
