# ==========================================================================
# spice_cases.py  parameters of the test decks under tests/cases
# ==========================================================================

import re


def deck_parameters(deck):
    """{name: value} of the .param lines of a deck."""
    values = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            values.update((key, float(value)) for key, value
                          in re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    return values
