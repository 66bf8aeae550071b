# Template rendering

from pathlib import Path

import jinja2

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("obeyspec", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(template, **values):
    return _environment.get_template(template).render(**values)


def write_text(path, text):
    # write beside the target first so that a failed run leaves the old file whole
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
    return path
