from dataclasses import replace

from aarcell.layout import Layout
from aarcell.rows import SUPPLY, Floorplan, Stack, Transistor, gate_orders
from aarcell.rules import ParameterError, check_logic_mosfet
from aarcell.templates import environment

__all__ = ["Transistor", "Inverter", "Nand2", "Nor2", "TransmissionGate", "Latch", "LogicCell", "agreement"]

NFET = "nfet_01v8"
PFET = "pfet_01v8"
SUPPLIES = ("VDD", "VSS")


def template_macro(name):
    return getattr(environment().get_template("logic.sp.j2").module, name)


def parse_devices(text):
    devices = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, bulk, model, *sizes = line.split()
        values = dict(size.split("=") for size in sizes)
        devices.append(Transistor(name[1:], model.removeprefix("sky130_fd_pr__"), float(values["w"]),
                                  float(values["l"]), drain, gate, source, bulk))
    return devices


def renamer(instance, nets):
    def net(value):
        if value in SUPPLIES:
            return value
        return nets.get(value, f"{instance}/{value}")

    return net


class Gate:
    macro = None
    ports = []

    # 0.35 um nfets let neighbours share diffusion, which the gate contacts of
    # 0.15 um ones forbid, and 0.5 um pfets keep the latch under 0.2 nA at ff_hot
    def __init__(self, n=(0.42, 0.35), p=(0.42, 0.5), name=None):
        self.name = name or self.macro
        self.n = self.size("n", NFET, n)
        self.p = self.size("p", PFET, p)

    def size(self, key, model, value):
        try:
            w, l = value
        except (TypeError, ValueError):
            raise ParameterError(f"{self.name}.{key}: give (w, l) in um, got {value!r}") from None
        check_logic_mosfet(f"{self.name}.{key}", model, w, l)
        return {"model": model, "w": w, "l": l}

    def key(self):
        return type(self), self.name, tuple(self.n.items()), tuple(self.p.items())

    def __eq__(self, other):
        return isinstance(other, Gate) and self.key() == other.key()

    def __hash__(self):
        return hash(self.key())

    def netlist(self):
        return str(template_macro(self.macro)(self.name, self.p, self.n)).lstrip("\n")

    # the template holds each gate's devices, and the layout reads them back from it
    def transistors(self):
        return parse_devices(self.netlist())

    def cell(self):
        inputs = {port: port for port in self.ports if port not in SUPPLIES}
        return LogicCell(self.name, self.ports, [("gate", self, inputs)])

    def draw(self):
        return self.cell().draw()

    def build(self, folder, gds):
        return self.cell().build(folder, gds)


class Inverter(Gate):
    macro = "inverter"
    ports = ["A", "Y", "VDD", "VSS"]


class Nand2(Gate):
    macro = "nand2"
    ports = ["A", "B", "Y", "VDD", "VSS"]


class Nor2(Gate):
    macro = "nor2"
    ports = ["A", "B", "Y", "VDD", "VSS"]


class TransmissionGate(Gate):
    macro = "tgate"
    ports = ["A", "B", "EN", "ENB", "VDD", "VSS"]


class Latch(Gate):
    macro = "latch"
    ports = ["D", "EN", "Q", "QB", "VDD", "VSS"]


# three nand2 that drive NAME high while a equals b, from both levels of each
def agreement(name, a, a_inverse, b, b_inverse):
    net = name.upper()
    return [
        (f"{name}_high", Nand2(), {"A": a, "B": b, "Y": f"{net}_HIGHB"}),
        (f"{name}_low", Nand2(), {"A": a_inverse, "B": b_inverse, "Y": f"{net}_LOWB"}),
        (name, Nand2(), {"A": f"{net}_HIGHB", "B": f"{net}_LOWB", "Y": net}),
    ]


class LogicCell:
    def __init__(self, name, ports, instances, devices=()):
        if not name:
            raise ParameterError("logic cell: a cell needs a name")
        self.name = name
        self.ports = list(ports)
        if len(set(self.ports)) != len(self.ports):
            raise ParameterError(f"{name}.ports: a port is listed twice in {self.ports}")
        for supply in SUPPLIES:
            if supply not in self.ports:
                raise ParameterError(f"{name}.ports: {supply} is missing, every logic cell has VDD and VSS")

        self.instances = []
        gates = {}
        for instance, gate, nets in instances:
            if not isinstance(gate, Gate):
                raise ParameterError(f"{name}.{instance}: {gate!r} is not a logic gate")
            wanted = {port for port in gate.ports if port not in SUPPLIES}
            if set(nets) != wanted:
                missing = sorted(wanted - set(nets))
                unknown = sorted(set(nets) - wanted)
                raise ParameterError(f"{name}.{instance}: ports of {gate.name} missing {missing}, unknown {unknown}")
            if gates.setdefault(gate.name, gate) != gate:
                raise ParameterError(f"{name}.{instance}: two different gates are named {gate.name}")
            self.instances.append((instance, gate, dict(nets)))
        self.gates = list(gates.values())

        self.devices = list(devices)
        for device in self.devices:
            check_logic_mosfet(f"{name}.{device.name}", device.model, device.w, device.l)
            bulk = SUPPLY[device.polarity]
            if device.bulk != bulk:
                raise ParameterError(f"{name}.{device.name}.bulk: {device.bulk} is not {bulk}")

        names = [instance for instance, _, _ in self.instances] + [device.name for device in self.devices]
        repeated = sorted({item for item in names if names.count(item) > 1})
        if repeated:
            raise ParameterError(f"{name}: the name {repeated[0]} is used twice")
        self.check_nets()

    def transistors(self):
        found = []
        for instance, gate, nets in self.instances:
            net = renamer(instance, nets)
            found.extend(Transistor(f"{instance}_{device.name}", device.model, device.w, device.l,
                                    net(device.drain), net(device.gate), net(device.source), device.bulk)
                         for device in gate.transistors())
        return found + self.devices

    def check_nets(self):
        transistors = self.transistors()
        if {device.polarity for device in transistors} != {"n", "p"}:
            raise ParameterError(f"{self.name}: a logic cell needs at least one nfet and one pfet")
        used = set()
        for device in transistors:
            other = SUPPLY["p" if device.polarity == "n" else "n"]
            for terminal in ("drain", "gate", "source"):
                net = getattr(device, terminal)
                if net == other:
                    raise ParameterError(f"{self.name}.{device.name}.{terminal}: the {device.polarity}fet row "
                                         f"ties only to {SUPPLY[device.polarity]}, not to {other}")
                used.add(net)
        unused = [port for port in self.ports if port not in used and port not in SUPPLIES]
        if unused:
            raise ParameterError(f"{self.name}.ports: {unused[0]} is on no device")

    def columns(self):
        # each instance's tied device orders for both rows, then each extra device alone
        found = []
        for instance, gate, nets in self.instances:
            net = renamer(instance, nets)
            orders = {}
            for polarity in ("n", "p"):
                own = tuple(device for device in gate.transistors() if device.polarity == polarity)
                orders[polarity] = [[replace(site, name=f"{instance}_{site.name}", left=net(site.left),
                                             gate=net(site.gate), right=net(site.right)) for site in order]
                                    for order in gate_orders(own, polarity)] if own else []
            found.append((orders["n"], orders["p"]))
        for device in self.devices:
            orders = [list(order) for order in gate_orders((device,), device.polarity)]
            found.append((orders, []) if device.polarity == "n" else ([], orders))
        return found

    def netlist(self):
        for gate in self.gates:
            if gate.name == self.name:
                raise ParameterError(f"{self.name}: the gate {gate.name} has the name of the cell")
        instances = [{"name": instance, "gate": gate.name, "nets": [nets.get(port, port) for port in gate.ports]}
                     for instance, gate, nets in self.instances]
        gates = [gate.netlist() for gate in self.gates]
        text = template_macro("cell")(self.name, self.ports, gates, instances, self.devices)
        return str(text).lstrip("\n")

    def draw(self):
        return Floorplan(Stack(self.columns(), self.ports), self.ports).draw(Layout(self.name))

    def build(self, folder, gds):
        return self.draw().build(folder, gds)
