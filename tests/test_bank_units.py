# Bank unit subcircuit names
import re
from collections import defaultdict

import pytest

from helpers import written

ODD_UNIT = "{mim 9.84 switch 32 fingers 10 pulldown 1.0 resistor 20 pmos 1.0}"
NETLISTS = {
    "quelt_capunit": "quelt::capunit::subcircuit [dict get $quelt::sizes quelt_capunit]",
    "quelt_capbank3": "quelt::capbank::subcircuit [dict get $quelt::sizes quelt_capunit] 3",
    "quelt_capbank3_odd": f"quelt::capbank::subcircuit {ODD_UNIT} 3",
}


def definitions(text):
    """Each subcircuit name with the set of bodies that the text gives it."""
    found = defaultdict(set)
    for name, body in re.findall(r"^\.subckt (\S+) [^\n]*\n(.*?)^\.ends \1$", text, re.M | re.S):
        found[name].add(body)
    return found


@pytest.fixture(scope="module")
def deck():
    """The unit's and both banks' netlists as one deck takes them in."""
    print("bank units: writing the unit and two banks of different units")
    return "".join(written(cell, command) for cell, command in NETLISTS.items())


def test_no_name_has_two_contents(deck):
    clashes = {name: len(bodies) for name, bodies in definitions(deck).items() if len(bodies) > 1}
    print(f"bank units: names with more than one content: {clashes}")
    assert not clashes


def test_each_bank_takes_its_own_unit(deck):
    found = definitions(deck)
    for bank, mim in (("quelt_capbank3", "7.2u"), ("quelt_capbank3_odd", "9.84u")):
        body = next(iter(found[bank]))
        units = set(re.findall(r"^X\S+ (?:\S+ ){6}(\S+)$", body, re.M))
        print(f"bank units: {bank} instantiates {sorted(units)}")
        assert len(units) == 1
        unit = units.pop()
        assert f"w={mim} l={mim}" in next(iter(found[unit]))


def test_clash_is_found():
    text = (".subckt quelt_capunit LP LN\nXa LP LN cap_cmim w=7.2u l=7.2u\n.ends quelt_capunit\n"
            ".subckt quelt_capunit LP LN\nXa LP LN cap_cmim w=9.84u l=9.84u\n.ends quelt_capunit\n")
    assert {name: len(bodies) for name, bodies in definitions(text).items()} == {"quelt_capunit": 2}
