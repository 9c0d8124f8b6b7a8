import random
from dataclasses import dataclass
from pathlib import Path

import klayout.db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "nwell": (64, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "capm": (89, 44),
}

DBU = 0.001
RING = 0.5
CONTACT = 0.17
PITCH = 0.34
NWELL_ENCLOSURE = 0.2
FET_PITCH = 1.2
ROW_Y = 1.5
GARBLED_SEED = 130


def units(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return klayout.db.Box(units(x1), units(y1), units(x2), units(y2))


class Drawing:
    def __init__(self, name):
        self.layout = klayout.db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(box(x1, y1, x2, y2))

    def fill(self, layer, region):
        self.shapes(layer).insert(region)

    def text(self, name, layer, x, y):
        self.shapes(layer).insert(klayout.db.Text(name, klayout.db.Trans(units(x), units(y))))

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


@dataclass
class Ring:
    x1: float
    y1: float
    x2: float
    y2: float


def contacts(drawing, layer, along, tap):
    # one line of contacts down the middle of each side, kept only where the tap is left
    for x1, y1, x2, y2 in along:
        horizontal = x2 - x1 > y2 - y1
        start, stop = (x1, x2) if horizontal else (y1, y2)
        middle = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2
        count = int((stop - start - 0.6 - CONTACT) / PITCH) + 1
        for index in range(count):
            position = start + 0.3 + index * PITCH
            if horizontal:
                square = box(position, middle - CONTACT / 2, position + CONTACT, middle + CONTACT / 2)
            else:
                square = box(middle - CONTACT / 2, position, middle + CONTACT / 2, position + CONTACT)
            if (klayout.db.Region(square) - tap).is_empty():
                drawing.shapes(layer).insert(square)


def ring(drawing, kind, x1, y1, x2, y2, label=None, gap=0.0, corner_short=0.0, corner_kissing=False,
         well=NWELL_ENCLOSURE, well_band=False, label_drop=RING / 2, label_layer="met1.label",
         extra_label=None):
    inner = box(x1, y1, x2, y2)
    outer = box(x1 - RING, y1 - RING, x2 + RING, y2 + RING)
    band = klayout.db.Region(outer) - klayout.db.Region(inner)
    tap = band.dup()

    # faults in the tap only, the metal above stays closed
    if gap:
        middle = (x1 + x2) / 2
        tap -= klayout.db.Region(box(middle - gap / 2, y1 - RING, middle + gap / 2, y1))
    if corner_short:
        tap -= klayout.db.Region(box(x1 - RING, y2 - corner_short, x1, y2))
    if corner_kissing:
        tap -= klayout.db.Region(box(x1 - RING, y2, x1, y2 + RING))

    drawing.fill("tap", tap)
    drawing.fill("li1", band)
    drawing.fill("met1", band)
    sides = [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
             (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)]
    contacts(drawing, "licon", sides, tap)
    contacts(drawing, "mcon", sides, tap)

    if kind == "ntap":
        well_box = box(x1 - RING - well, y1 - RING - well, x2 + RING + well, y2 + RING + well)
        nwell = klayout.db.Region(well_box)
        if well_band:
            nwell -= klayout.db.Region(box(x1 + well, y1 + well, x2 - well, y2 - well))
        drawing.fill("nwell", nwell)

    middle = (x1 + x2) / 2
    if label is not None:
        drawing.rect("met1.pin", middle - 0.1, y1 - RING, middle + 0.1, y1)
        drawing.text(label, label_layer, middle, y1 - label_drop)
    if extra_label is not None:
        drawing.text(extra_label, "met1.label", middle, y2 + RING / 2)
    return Ring(x1, y1, x2, y2)


def strap(drawing, x, y_from, y_to):
    low, high = sorted((y_from, y_to))
    drawing.rect("li1", x - CONTACT / 2, low, x + CONTACT / 2, high)


# gate, left and right are either "ring", strapped on li1 to the ring around the device,
# or the name of a net whose li1 strap stops short of the ring and carries that label
def fet(drawing, around, x, gate, left, right, y=ROW_Y, w=0.42, l=0.15, well=False):
    half = l / 2
    drawing.rect("diff", x - half - 0.29, y, x + half + 0.29, y + w)
    drawing.rect("poly", x - half, y - 0.13, x + half, y + w + 0.53)
    drawing.rect("poly", x - 0.165, y + w + 0.2, x + 0.165, y + w + 0.53)
    if well:
        drawing.rect("nwell", x - half - 0.47, y - 0.31, x + half + 0.47, y + w + 0.71)

    pad = y + w + 0.365
    drawing.rect("licon", x - CONTACT / 2, pad - CONTACT / 2, x + CONTACT / 2, pad + CONTACT / 2)
    if gate == "ring":
        strap(drawing, x, pad - CONTACT / 2, around.y2)
    else:
        end = around.y2 - 0.6
        strap(drawing, x, pad - CONTACT / 2, end)
        drawing.text(gate, "li1.label", x, end - 0.1)

    middle = y + w / 2
    for offset, net in ((-(half + 0.145), left), (half + 0.145, right)):
        contact = x + offset
        drawing.rect("licon", contact - CONTACT / 2, middle - CONTACT / 2,
                     contact + CONTACT / 2, middle + CONTACT / 2)
        if net == "ring":
            strap(drawing, contact, middle + CONTACT / 2, around.y1)
        else:
            end = around.y1 + 0.5
            strap(drawing, contact, middle + CONTACT / 2, end)
            drawing.text(net, "li1.label", contact, end + 0.1)


def nfet_row(drawing, around, x=1.0, left_dummy=True, right_dummy=True, right_side="ring", well=False):
    row = []
    if left_dummy:
        row.append(("ring", "ring", "ring"))
    row += [("IN", "ring", "OUT"), ("IN", "OUT", "ring")]
    if right_dummy:
        row.append(("ring", "ring", right_side))
    for index, (gate, left, right) in enumerate(row):
        fet(drawing, around, x + index * FET_PITCH, gate, left, right, well=well)
    return x + len(row) * FET_PITCH


def capacitor(drawing, x1, y1, x2, y2):
    drawing.rect("met3", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)
    drawing.rect("capm", x1, y1, x2, y2)
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    drawing.rect("via3", middle_x - 0.16, middle_y - 0.16, middle_x + 0.16, middle_y + 0.16)
    drawing.rect("met4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)


def row_case(name, kind="ptap", label="VSS", row=None, **ring_options):
    drawing = Drawing(name)
    around = ring(drawing, kind, 0, 0, 6, 4, label=label, **ring_options)
    nfet_row(drawing, around, **(row or {}))
    return drawing


def capacitor_case(name, x1=2.0, kind="ptap", label="VSS"):
    drawing = Drawing(name)
    ring(drawing, kind, 0, 0, 8, 8, label=label)
    capacitor(drawing, x1, 2, x1 + 4, 6)
    return drawing


def capacitor_top_on_supply():
    drawing = Drawing("capacitor_top_on_supply")
    ring(drawing, "ptap", 0, 0, 8, 8, label="VSS")
    capacitor(drawing, 2, 2, 6, 6)

    # bottom plate down to the ring, top plate labelled with the other supply
    drawing.rect("met3", 1.5, -0.5, 2.5, 1.5)
    drawing.rect("met2", 1.75, -0.5, 2.25, 0)
    drawing.rect("via", 1.87, -0.38, 2.13, -0.12)
    drawing.rect("via2", 1.86, -0.39, 2.14, -0.11)
    drawing.text("VDD", "met4.label", 4, 4)
    return drawing


def nfet_outside_ring():
    drawing = row_case("nfet_outside_ring")
    fet(drawing, Ring(7, 0, 9, 4), 8.0, "IN", "OUT", "OUT")
    return drawing


def dummy_over_hole_edge():
    drawing = Drawing("dummy_over_hole_edge")
    around = ring(drawing, "ptap", 0, 0, 6, 4, label="VSS")
    nfet_row(drawing, around, x=2.2, left_dummy=False)
    fet(drawing, around, 1.0, "ring", "ring", "ring", y=-DBU)
    return drawing


def row_neighbour(name, lift):
    drawing = Drawing(name)
    around = ring(drawing, "ptap", 0, 0, 7, 4, label="VSS")
    x = nfet_row(drawing, around)
    fet(drawing, around, x, "IN", "OUT", "OUT", y=ROW_Y + lift)
    return drawing


def rings_joined():
    drawing = Drawing("rings_joined")
    ring(drawing, "ptap", 0, 0, 6, 4, label="VSS")
    second = ring(drawing, "ptap", 8, 0, 14, 4)
    nfet_row(drawing, second, x=9.0)

    # through via, met2 and via, the second ring has no label of its own
    for x in (6.25, 7.75):
        drawing.rect("via", x - 0.13, 1.87, x + 0.13, 2.13)
    drawing.rect("met2", 6.1, 1.85, 7.9, 2.15)
    return drawing


def two_top_cells():
    drawing = row_case("two_top_cells")
    other = drawing.layout.create_cell("second_top")
    other.shapes(drawing.layout.layer(*LAYERS["met1"])).insert(box(0, 0, 1, 1))
    return drawing


def ring_only():
    drawing = Drawing("ring_only")
    ring(drawing, "ptap", 0, 0, 6, 4, label="VSS")
    return drawing


CASES = {
    "clean_nfet_row": lambda: row_case("clean_nfet_row"),
    "clean_pfet_row": lambda: row_case("clean_pfet_row", kind="ntap", label="VDD"),
    "clean_capacitor": lambda: capacitor_case("clean_capacitor"),
    "tap_gap": lambda: row_case("tap_gap", gap=PITCH),
    "tap_gap_one_unit": lambda: row_case("tap_gap_one_unit", gap=DBU),
    "corner_short": lambda: row_case("corner_short", corner_short=CONTACT),
    "corner_kissing": lambda: row_case("corner_kissing", corner_kissing=True),
    "left_dummy_missing": lambda: row_case("left_dummy_missing", row={"left_dummy": False}),
    "right_dummy_missing": lambda: row_case("right_dummy_missing", row={"right_dummy": False}),
    "dummy_side_on_signal": lambda: row_case("dummy_side_on_signal", row={"right_side": "OUT"}),
    "wrong_supply": lambda: row_case("wrong_supply", label="VDD"),
    "supply_short": lambda: row_case("supply_short", extra_label="VDD"),
    "ground_named_avss": lambda: row_case("ground_named_avss", label="AVSS"),
    "ring_unlabelled": lambda: row_case("ring_unlabelled", label=None),
    "label_off_metal": lambda: row_case("label_off_metal", label_drop=RING + DBU),
    "label_on_metal_edge": lambda: row_case("label_on_metal_edge", label_drop=RING),
    "label_on_pin_datatype": lambda: row_case("label_on_pin_datatype", label_layer="met1.pin"),
    "rings_joined": rings_joined,
    "pfet_in_ptap_ring": lambda: row_case("pfet_in_ptap_ring", row={"well": True}),
    "nfet_in_ntap_ring": lambda: row_case("nfet_in_ntap_ring", kind="ntap", label="VDD", well_band=True),
    "nwell_short": lambda: row_case("nwell_short", kind="ntap", label="VDD", well=-DBU),
    "nfet_outside_ring": nfet_outside_ring,
    "dummy_over_hole_edge": dummy_over_hole_edge,
    "capacitor_on_hole_edge": lambda: capacitor_case("capacitor_on_hole_edge", x1=0.0),
    "capacitor_over_hole_edge": lambda: capacitor_case("capacitor_over_hole_edge", x1=-DBU),
    "capacitor_top_on_supply": capacitor_top_on_supply,
    "capacitor_in_ntap_ring": lambda: capacitor_case("capacitor_in_ntap_ring", kind="ntap", label="VDD"),
    "row_overlap_one_unit": lambda: row_neighbour("row_overlap_one_unit", 0.42 - DBU),
    "row_touching": lambda: row_neighbour("row_touching", 0.42),
    "two_top_cells": two_top_cells,
    "empty_top_cell": lambda: Drawing("empty_top_cell"),
    "ring_only": ring_only,
}


def write(name, folder):
    return CASES[name]().write(folder)


def write_garbled(folder):
    path = Path(folder) / "garbled.gds"
    generator = random.Random(GARBLED_SEED)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    return path


def write_scrambled(folder):
    path = write("clean_nfet_row", folder)
    data = bytearray(path.read_bytes())
    generator = random.Random(GARBLED_SEED)
    for index in range(20, len(data) - 20):
        data[index] = generator.randrange(256)
    scrambled = Path(folder) / "scrambled.gds"
    scrambled.write_bytes(bytes(data))
    return scrambled


def write_truncated(folder):
    path = write("clean_nfet_row", folder)
    data = path.read_bytes()
    truncated = Path(folder) / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    return truncated


def write_empty(folder):
    path = Path(folder) / "empty.gds"
    path.write_bytes(b"")
    return path
