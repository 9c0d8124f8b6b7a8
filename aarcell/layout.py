import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from aarcell.rules import ParameterError, check_kit, check_mim, check_mosfet, snap

LAYERS = {
    "li": "locali",
    "m1": "metal1",
    "m2": "metal2",
    "m3": "metal3",
    "m4": "metal4",
    "nwell": "nwell",
    "psd": "psd",
    "nsd": "nsd",
    "psc": "psc",
    "nsc": "nsc",
    "mcon": "viali",
    "via1": "via1",
    "via2": "via2",
    "via3": "via3",
}

MAGIC_TIMEOUT_SECONDS = 600


class BuildError(RuntimeError):
    pass


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def cx(self):
        return snap((self.x1 + self.x2) / 2)

    @property
    def cy(self):
        return snap((self.y1 + self.y2) / 2)


@dataclass(frozen=True)
class Mosfet:
    name: str
    model: str
    w: float
    l: float
    x: float
    y: float

    @property
    def polarity(self):
        return "p" if self.model.startswith("pfet") else "n"

    @property
    def top(self):
        return snap(self.y + self.w)

    def terminal(self, side):
        offset = self.l / 2
        if side == "left":
            return Box(snap(self.x - offset - 0.26), self.y, snap(self.x - offset - 0.03), self.top)
        if side == "right":
            return Box(snap(self.x + offset + 0.03), self.y, snap(self.x + offset + 0.26), self.top)
        if side == "gate":
            half = max(offset - 0.02, 0.145)
            lift = (0.16, 0.39) if self.polarity == "n" else (0.205, 0.435)
            return Box(snap(self.x - half), snap(self.top + lift[0]), snap(self.x + half), snap(self.top + lift[1]))
        raise ParameterError(f"{self.name}.side: unknown terminal {side!r}")


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    w: float
    l: float
    x: float
    y: float

    # the generator lays the bottom plate 0.915 um beyond the MIM layer on the
    # left and adds its met4 bottom-plate contact strip on the right
    @property
    def bottom_plate(self):
        return Box(self.x, self.y, snap(self.x + self.w + 1.86), snap(self.y + self.l + 0.4))

    @property
    def top_plate(self):
        left = snap(self.x + 0.395)
        bottom = snap(self.y + 0.395)
        return Box(left, bottom, snap(left + self.w - 0.39), snap(bottom + self.l - 0.39))


class Layout:
    def __init__(self, cell, kit="sky130"):
        check_kit(kit)
        self.cell = cell
        self.kit = kit
        self.lines = []

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in LAYERS:
            raise ParameterError(f"layer: unknown layer {layer!r}")
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x1 == x2 or y1 == y2:
            raise ParameterError(f"{layer}: empty rectangle at {x1} {y1}")
        self.lines.append(f"box {x1}um {y1}um {x2}um {y2}um")
        self.lines.append(f"paint {LAYERS[layer]}")
        return Box(x1, y1, x2, y2)

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        if x1 == x2:
            return self.rect(layer, x1 - half, y1, x2 + half, y2)
        if y1 == y2:
            return self.rect(layer, x1, y1 - half, x2, y2 + half)
        raise ParameterError(f"{layer}: wires run along one axis, got {x1},{y1} to {x2},{y2}")

    def via1(self, x, y):
        self.rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, x, y):
        self.rect("m2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)

    def via3(self, x, y):
        self.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("m4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def stack(self, x, y, lower, upper):
        order = ["m1", "m2", "m3", "m4"]
        if lower not in order or upper not in order or order.index(lower) >= order.index(upper):
            raise ParameterError(f"stack: cannot stack from {lower!r} to {upper!r}")
        steps = {"m1": self.via1, "m2": self.via2, "m3": self.via3}
        for layer in order[order.index(lower):order.index(upper)]:
            steps[layer](x, y)

    def mosfet(self, name, model, w, l, x, y):
        check_mosfet(name, model, w, l)
        device = Mosfet(name, model, w, l, snap(x), snap(y))
        if device.polarity == "n":
            corner = (device.x - l / 2 - 0.29, device.y - 0.13)
        else:
            corner = (device.x - l / 2 - 0.47, device.y - 0.31)
        self.lines.append(f"box {snap(corner[0])}um {snap(corner[1])}um {snap(corner[0])}um {snap(corner[1])}um")
        self.lines.append(
            f"magic::gencell sky130::sky130_fd_pr__{model} {name} "
            f"w {w} l {l} nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1"
        )
        return device

    def capacitor(self, name, model, w, l, x, y):
        check_mim(name, model, w, l)
        capacitor = Capacitor(name, model, w, l, snap(x), snap(y))
        self.lines.append(f"box {capacitor.x}um {capacitor.y}um {capacitor.x}um {capacitor.y}um")
        self.lines.append(f"magic::gencell sky130::sky130_fd_pr__{model} {name} w {w} l {l} nx 1 ny 1")
        return capacitor

    def label(self, text, layer, box, port=None):
        if layer not in ("li", "m1", "m2", "m3", "m4"):
            raise ParameterError(f"label {text}: labels go on metal, not {layer!r}")
        self.lines.append(f"box {box.x1}um {box.y1}um {box.x2}um {box.y2}um")
        self.lines.append(f"label {text} c {LAYERS[layer]}")
        if port is not None:
            self.lines.append(f"port make {port}")

    def script(self, gds):
        body = "\n".join("    " + line for line in self.lines)
        return (
            "drc off\n"
            "snap internal\n"
            f"load {self.cell}\n"
            "if {[catch {\n"
            f"{body}\n"
            "} message]} {\n"
            '    puts "BUILD ERROR: $message"\n'
            "    quit -noprompt\n"
            "}\n"
            "select top cell\n"
            f"gds write {gds}\n"
            "quit -noprompt\n"
        )

    def build(self, folder, gds):
        folder = Path(folder)
        gds = Path(gds).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        if gds.exists():
            gds.unlink()
        tcl = folder / f"{self.cell}.tcl"
        tcl.write_text(self.script(gds))
        rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
        if not rcfile.is_file():
            raise BuildError(f"{self.cell}: no Magic start-up file at {rcfile}, PDK_ROOT must hold sky130A")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name]
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=MAGIC_TIMEOUT_SECONDS, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise BuildError(f"{self.cell}: magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BuildError(f"{self.cell}: Magic did not finish in {MAGIC_TIMEOUT_SECONDS} s") from None
        (folder / "magic.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "BUILD ERROR" in result.stdout:
            raise BuildError(f"{self.cell}: Magic failed, see {folder / 'magic.out'}")
        check_gds(gds, self.cell)
        return gds


def check_gds(gds, cell):
    import klayout.db

    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BuildError(f"{cell}: Magic wrote no GDS at {gds}")
    layout = klayout.db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise BuildError(f"{cell}: {gds} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None or top.bbox().empty():
        raise BuildError(f"{cell}: {gds} holds no cell {cell} with shapes")
