from pathlib import Path
from string import Template

CASES = Path(__file__).parent / "cases"


def case(name: str, /, **values) -> str:
    """The text of tests/cases/NAME, its ${placeholders} filled in from `values` when any are given."""
    text = (CASES / name).read_text()
    return Template(text).substitute(values) if values else text
