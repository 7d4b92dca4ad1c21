"""Rendering of the jinja2 deck templates in decks/."""
from pathlib import Path

import jinja2

DECK_DIR = Path(__file__).resolve().parents[2] / "decks"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECK_DIR)),
    trim_blocks=True,
    lstrip_blocks=True,
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(template, **context):
    return _environment.get_template(template).render(**context)
