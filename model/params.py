"""Model parameter file: one `name value` line per parameter, SI units, `#` comment lines."""
import math
import pathlib
import re

NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


def parse_params(text, source="parameters"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or not NAME.match(fields[0]):
            raise ValueError(f"{source}:{number}: not a `name value` line: {line!r}")
        name, text_value = fields
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"{source}:{number}: {name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}:{number}: {name} is not finite")
        if name in values:
            raise ValueError(f"{source}:{number}: {name} given twice")
        values[name] = value
    if not values:
        raise ValueError(f"{source}: no parameters")
    return values


def read_params(path):
    path = pathlib.Path(path)
    return parse_params(path.read_text(), str(path))


def format_params(values, note):
    lines = [f"# {line}" if line else "#" for line in note.splitlines()]
    for name, value in values.items():
        if not NAME.match(name):
            raise ValueError(f"bad parameter name {name!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name} {value:.10g}")
    return "\n".join(lines) + "\n"


def write_params(path, values, note):
    pathlib.Path(path).write_text(format_params(values, note))


def need(values, *names):
    """The named parameters in order; a missing one raises."""
    missing = [name for name in names if name not in values]
    if missing:
        raise KeyError(f"missing parameters: {', '.join(missing)}")
    return [values[name] for name in names]
