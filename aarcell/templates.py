from pathlib import Path

import jinja2

LIBRARY_TEMPLATES = Path(__file__).parent / "templates"


def environment(*folders):
    search = [str(Path(folder)) for folder in folders] + [str(LIBRARY_TEMPLATES)]
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(search),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template, folders=(), **parameters):
    try:
        return environment(*folders).get_template(template).render(**parameters)
    except jinja2.UndefinedError as error:
        raise jinja2.UndefinedError(f"{template}: {error.message}") from None
