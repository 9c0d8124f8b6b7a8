from pathlib import Path

import jinja2

from aarcell.rules import MOSFETS, ParameterError, junctions

LIBRARY_TEMPLATES = Path(__file__).parent / "templates"


SUFFIXES = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]


def spice_number(value):
    value = float(value)
    if value == 0:
        return "0"
    scale, suffix = SUFFIXES[0]
    for candidate, name in SUFFIXES:
        if abs(value) >= candidate * 0.9999999:
            scale, suffix = candidate, name
    return f"{value / scale:.6g}{suffix}"


def mosfet(size):
    # a size is a dict of the generators or a Transistor of aarcell.rows
    def value(key, default=None):
        found = size.get(key, default) if isinstance(size, dict) else getattr(size, key, default)
        if found is None:
            raise jinja2.UndefinedError(f"the device has no {key}")
        return found

    model, w, l, nf = value("model"), value("w"), value("l"), value("nf", 1)
    if model not in MOSFETS:
        raise ParameterError(f"{model}: junction areas are given to transistors only")
    parameters = {"w": w, "l": l} if nf == 1 else {"w": w, "l": l, "nf": nf}
    areas = junctions(model, w, nf)
    return " ".join([f"{key}={number}" for key, number in parameters.items()]
                    + [f"{key}={number:.6g}" for key, number in areas.items()])


def environment(*folders):
    search = [str(Path(folder)) for folder in folders] + [str(LIBRARY_TEMPLATES)]
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(search),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    env.filters["spice"] = spice_number
    env.filters["mosfet"] = mosfet
    return env


def render(template, folders=(), **parameters):
    try:
        return environment(*folders).get_template(template).render(**parameters)
    except jinja2.UndefinedError as error:
        raise jinja2.UndefinedError(f"{template}: {error.message}") from None


def write_deck(prog, benches, deck, argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("name", choices=sorted(benches))
    parser.add_argument("output")
    args = parser.parse_args(argv)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(deck(args.name))


def write_view(prog, make, argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("view", choices=["netlist", "layout"])
    parser.add_argument("output")
    parser.add_argument("--folder", help="Magic run folder for the layout")
    args = parser.parse_args(argv)
    cell = make()
    if args.view == "netlist":
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(cell.netlist())
    else:
        cell.draw().build(args.folder or Path("build/magic") / cell.name, args.output)
