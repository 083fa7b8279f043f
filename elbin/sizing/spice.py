import re
from pathlib import Path

from elbin.sim import ngspice

DECKS = Path(__file__).resolve().parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


def render(template, **values):
    text = (DECKS / template).read_text()
    values.setdefault("root", ngspice.ROOT.as_posix())

    def fill(found):
        name = found.group(1)
        if name not in values:
            raise ngspice.SpiceError(f"{template}: no value for {{{{{name}}}}}")
        return str(values[name])

    return PLACEHOLDER.sub(fill, text)
