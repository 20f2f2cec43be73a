# ----------------------------------------------------------------------------
# decks.py    deck templates filled with a bench's values
# ----------------------------------------------------------------------------

from pathlib import Path
from string import Template


def fill(path, error=ValueError, **values):
    """Text of the template at path with every $name replaced; a missing
    template, an unfilled name or a stray $ raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"deck template {path} is missing")
    try:
        return Template(path.read_text()).substitute(values)
    except (KeyError, ValueError) as problem:
        raise error(f"deck template {path}: {problem}") from None
