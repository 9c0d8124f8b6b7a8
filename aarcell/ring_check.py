import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}

LABEL_DATATYPES = (5, 16)
LABELLED = ("li1", "met1", "met2", "met3", "met4", "met5")

GROUND = ("VSS",)
SUPPLY = ("VDD",)

REASONS_SHOWN = 3


@dataclass
class CellResult:
    file: Path
    cell: str | None = None
    rings: int = 0
    transistors: int = 0
    rows: int = 0
    dummies: int = 0
    capacitors: int = 0
    reasons: list = field(default_factory=list)

    @property
    def passed(self):
        return self.cell is not None and not self.reasons

    def line(self):
        if self.cell is None:
            return f"{self.file} FAIL: {'; '.join(self.reasons)}"
        verdict = "pass" if self.passed else "FAIL"
        text = (f"{self.cell} {verdict} rings={self.rings} transistors={self.transistors} "
                f"rows={self.rows} dummies={self.dummies} capacitors={self.capacitors}")
        if self.reasons:
            text += ": " + "; ".join(self.reasons[:REASONS_SHOWN])
            hidden = len(self.reasons) - REASONS_SHOWN
            if hidden > 0:
                text += f"; and {hidden} more"
        return text


@dataclass
class Ring:
    hole: object
    kind: str | None
    net: object
    place: str

    def name(self):
        return f"{self.kind or 'tap'} ring at {self.place}"


@dataclass
class Device:
    kind: str | None
    region: object
    box: object
    place: str
    ring: Ring | None = None
    gate: object = None
    sides: list = field(default_factory=list)

    def name(self):
        return f"{self.kind or 'transistor'} at {self.place}"


class Nets:
    def __init__(self, layout, top):
        self.extractor = klayout.db.LayoutToNetlist(klayout.db.RecursiveShapeIterator(layout, top, []))
        extractor = self.extractor
        layers = {name: extractor.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}

        # source and drain are the diffusion off the gate, so one transistor does not join them
        layers["sd"] = layers["diff"] - layers["poly"]
        extractor.register(layers["sd"], "sd")

        # as in the PDK's LVS deck, via3 over capm lands on the top plate, not on the met3 below it
        layers["met3"] = layers["met3"] - layers["capm"]
        extractor.register(layers["met3"], "met3_open")
        self.layers = layers

        stack = [("tap", "licon"), ("sd", "licon"), ("poly", "licon"), ("licon", "li1"),
                 ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("capm", "via3"),
                 ("via3", "met4"), ("met4", "via4"), ("via4", "met5")]
        for name in {name for pair in stack for name in pair}:
            extractor.connect(layers[name])
        for lower, upper in stack:
            extractor.connect(layers[lower], layers[upper])

        self.texts = []
        for metal in LABELLED:
            number = LAYERS[metal][0]
            for datatype in LABEL_DATATYPES:
                texts = extractor.make_text_layer(layout.layer(number, datatype), f"{metal}.{datatype}")
                extractor.connect(layers[metal], texts)
                self.texts.append(extractor.layer_of(texts))

        extractor.extract_netlist()
        self.labelled = {}

    def probe(self, layer, polygon):
        net = self.extractor.probe_net(self.layers[layer], interior_point(polygon))
        if net is None:
            raise RuntimeError(f"no net found on {layer} at {interior_point(polygon)}")
        return net

    def labels(self, net):
        if net.cluster_id not in self.labelled:
            found = set()
            for layer in self.texts:
                found.update(text.string for text in self.extractor.texts_of_net(net, layer, True).each())
            self.labelled[net.cluster_id] = found
        return self.labelled[net.cluster_id]

    def describe(self, net):
        labels = self.labels(net)
        return ",".join(sorted(labels)) if labels else "an unlabelled net"


def interior_point(polygon):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return klayout.db.Point(sum(point.x for point in points) // len(points),
                            sum(point.y for point in points) // len(points))


def microns(value, dbu):
    return f"{value * dbu:.3f}"


def place(point, dbu):
    return f"({microns(point.x, dbu)}, {microns(point.y, dbu)})"


def well_side(shape, nwell):
    if (shape - nwell).is_empty():
        return "inside"
    if (shape & nwell).is_empty():
        return "outside"
    return "partly"


def drawn(layout, top, name):
    # kissing corners stay apart, so a tap ring that closes only at a point has no hole
    return klayout.db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged(True, 0)


def names(value):
    return (value,) if isinstance(value, str) else tuple(value)


def check_file(path, ground=GROUND, supply=SUPPLY):
    ground, supply = names(ground), names(supply)
    if not ground or not supply:
        raise ValueError("ring_check: give at least one ground and one supply name")
    both = sorted(set(ground) & set(supply))
    if both:
        raise ValueError(f"ring_check: {both[0]} is named as both ground and supply")

    path = Path(path)
    result = CellResult(path)
    if not path.exists():
        result.reasons.append("no such file")
        return result
    if not path.is_file():
        result.reasons.append("not a file")
        return result
    if path.stat().st_size == 0:
        result.reasons.append("empty file")
        return result

    # the reader prints its warnings straight to the process's standard output, where they
    # would break the one line per cell; a stream it cannot parse still raises
    options = klayout.db.LoadLayoutOptions()
    options.warn_level = 0
    layout = klayout.db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        result.reasons.append(f"cannot be read: {str(error).splitlines()[0]}")
        return result
    tops = list(layout.top_cells())
    if len(tops) != 1:
        listed = ", ".join(sorted(cell.name for cell in tops)) or "none"
        result.reasons.append(f"{len(tops)} top cells, expected one: {listed}")
        return result
    top = tops[0]
    result.cell = top.name
    if top.bbox().empty():
        result.reasons.append("the top cell has no shapes")
        return result

    layout.flatten(top.cell_index(), -1, True)
    judge(layout, top, result, ground, supply)
    return result


def check(paths, ground=GROUND, supply=SUPPLY):
    return [check_file(path, ground, supply) for path in paths]


def judge(layout, top, result, ground, supply):
    dbu = layout.dbu
    nets = Nets(layout, top)
    nwell = drawn(layout, top, "nwell")

    rings, ring_reasons = find_rings(layout, top, nets, nwell, ground, supply)
    transistors = find_transistors(layout, top, nets, nwell)
    capacitors = [Device("MIM capacitor", klayout.db.Region(polygon), polygon.bbox(),
                         place(polygon.bbox().center(), dbu))
                  for polygon in drawn(layout, top, "capm").each()]
    result.rings = len(rings)
    result.transistors = len(transistors)
    result.capacitors = len(capacitors)
    if not transistors and not capacitors:
        result.reasons.append("no transistor or MIM capacitor found on diff 65/20, poly 66/20 or capm 89/44")

    device_reasons = [reason for device in transistors + capacitors for reason in enclose(device, rings)]

    # rows and dummies
    row_reasons = []
    for ring in rings:
        inside = [device for device in transistors if device.ring is ring]
        result.dummies += sum(1 for device in inside if dummy_fault(device, nets) is None)
        for row in rows_of(inside):
            result.rows += 1
            bottom = microns(min(device.box.bottom for device in row), dbu)
            top_edge = microns(max(device.box.top for device in row), dbu)
            kinds = "/".join(sorted({device.kind or "transistor" for device in row}))
            title = f"{kinds} row at y {bottom}..{top_edge} in the {ring.name()}"
            for end, device in (("left", row[0]), ("right", row[-1])):
                fault = dummy_fault(device, nets)
                if fault is not None:
                    row_reasons.append(f"{title} has no dummy at its {end} end: {device.name()} {fault}")

    result.reasons.extend(ring_reasons + device_reasons + row_reasons)


def find_rings(layout, top, nets, nwell, ground, supply):
    rings, reasons = [], []
    for polygon in drawn(layout, top, "tap").each():
        if polygon.holes() == 0:
            continue
        kind = {"inside": "ntap", "outside": "ptap"}.get(well_side(klayout.db.Region(polygon), nwell))
        net = nets.probe("tap", polygon)
        for index in range(polygon.holes()):
            hole = klayout.db.Region(klayout.db.Polygon(list(polygon.each_point_hole(index))))
            rings.append(Ring(hole, kind, net, place(polygon.bbox().p1, layout.dbu)))
        ring = rings[-1]
        if kind is None:
            reasons.append(f"{ring.name()} lies partly in nwell")
            continue

        # supply
        wanted, other = (ground, supply) if kind == "ptap" else (supply, ground)
        labels = nets.labels(net)
        expected = " or ".join(wanted)
        if not labels:
            reasons.append(f"{ring.name()} is tied to no label, expected {expected}")
        elif not labels & set(wanted):
            reasons.append(f"{ring.name()} is on {nets.describe(net)}, not on {expected}")
        elif labels & set(other):
            shorted = ", ".join(sorted(labels & set(other)))
            reasons.append(f"{ring.name()} is on {nets.describe(net)}, shorted to {shorted}")
    return rings, reasons


def find_transistors(layout, top, nets, nwell):
    diff = drawn(layout, top, "diff")
    poly = drawn(layout, top, "poly")
    sd = (diff - poly).merged(True, 0)
    transistors = []
    for polygon in (poly & diff).merged(True, 0).each():
        gate = klayout.db.Region(polygon)
        kind = {"inside": "pfet", "outside": "nfet"}.get(well_side(gate, nwell))
        device = Device(kind, gate, polygon.bbox(), place(polygon.bbox().center(), layout.dbu))
        device.gate = nets.probe("poly", polygon)
        for piece in sd.interacting(gate).each():
            device.sides.append((side_of(piece.bbox(), polygon.bbox()), nets.probe("sd", piece)))
        transistors.append(device)
    return transistors


def enclose(device, rings):
    reasons = []
    if device.kind is None:
        reasons.append(f"{device.name()} lies partly in nwell")
    around = [ring for ring in rings if (device.region - ring.hole).is_empty()]
    crossed = [ring for ring in rings if ring not in around and not (device.region & ring.hole).is_empty()]
    if crossed:
        return reasons + [f"{device.name()} crosses the edge of the {crossed[0].name()}"]
    if not around:
        return reasons + [f"{device.name()} is not inside a closed ring"]

    device.ring = min(around, key=lambda ring: ring.hole.area())
    wanted = "ntap" if device.kind == "pfet" else "ptap"
    if device.kind is not None and device.ring.kind not in (None, wanted):
        article = "an" if wanted == "ntap" else "a"
        reasons.append(f"{device.name()} is in the {device.ring.name()}, it needs {article} {wanted} ring")
    return reasons


def side_of(piece, gate):
    if piece.center().x < gate.left:
        return "left"
    if piece.center().x > gate.right:
        return "right"
    return "lower" if piece.center().y < gate.bottom else "upper"


def dummy_fault(device, nets):
    ring = device.ring.net.cluster_id
    if device.gate.cluster_id != ring:
        return f"has its gate on {nets.describe(device.gate)}"
    if len(device.sides) < 2:
        return "has diffusion on one side only"
    for side, net in sorted(device.sides, key=lambda item: item[0]):
        if net.cluster_id != ring:
            return f"has its {side} side on {nets.describe(net)}"
    return None


def rows_of(devices):
    rows = []
    top_edge = None
    for device in sorted(devices, key=lambda device: device.box.bottom):
        if rows and device.box.bottom < top_edge:
            rows[-1].append(device)
            top_edge = max(top_edge, device.box.top)
        else:
            rows.append([device])
            top_edge = device.box.top
    return [sorted(row, key=lambda device: (device.box.center().x, device.box.center().y)) for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aarcell.ring_check",
        description="Check the guard rings and dummies of the single top cell of each GDS file.")
    parser.add_argument("gds", nargs="+", type=Path, metavar="FILE.gds")
    parser.add_argument("--ground", action="append", metavar="NAME",
                        help="label a ptap ring must be tied to, VSS unless given; repeat for several")
    parser.add_argument("--supply", action="append", metavar="NAME",
                        help="label an ntap ring must be tied to, VDD unless given; repeat for several")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.ground or GROUND, args.supply or SUPPLY)
    except ValueError as error:
        parser.error(str(error))
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
