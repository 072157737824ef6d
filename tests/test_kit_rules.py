import re

import pytest

from laddroopsizer import kits
from laddroopsizer.errors import KitError
from laddroopsizer.kits import sky130

DECKS = ("libs.tech/klayout/drc/sky130A_mr.drc", "libs.tech/klayout/drc/sky130A.lydrc")
TECH = "libs.tech/magic/sky130A.tech"


def deck_values(text):
    """{rule: [um]} from the output() lines whose message ends in a value."""
    found = {}
    for rule, message in re.findall(r'\.output\("([^"]+)",\s*"([^"]*)"\)', text):
        value = re.search(r":\s*([0-9.]+)\s*(um²|um)?\s*$", message)
        if value:
            found.setdefault(rule, []).append(float(value[1]))
    return found


def magic_values(text):
    """{reference: [um or um2]} from the rules of Magic's DRC section, each message ending in (reference)."""
    section = re.search(r"^drc\n(.*?)^end\n", text, re.S | re.M)
    if section is None:
        raise ValueError("no drc section in the Magic tech file")
    found = {}
    for line in section[1].replace("\\\n", " ").splitlines():
        if '"' not in line:
            continue
        reference = re.search(r'\(([^()]+)\)"?\s*$', line)
        numbers = [int(word) for word in line[:line.index('"')].split() if word.isdigit()]
        if reference and numbers:
            values = found.setdefault(re.sub(r"\s+", " ", reference[1]).strip(), [])
            values += [number / 1000 for number in numbers] + [number / 1e6 for number in numbers]
    return found


@pytest.fixture(scope="module")
def kit_text():
    root = kits.load("sky130").root
    decks = [deck_values((root / deck).read_text()) for deck in DECKS]
    return decks, magic_values((root / TECH).read_text())


def kit_values(kit_text, rule):
    """What the kit holds for a rule: the decks' own lines first, then their suffixed ones, then Magic's."""
    decks, magic = kit_text
    for pick in (lambda name: name == rule, lambda name: name.startswith(rule + "_")):
        values = [value for deck in decks for name, found in deck.items() if pick(name) for value in found]
        if values:
            return values
    return magic.get(rule, [])


def holds(kit_text, value, rule):
    return any(abs(value - found) < 1e-9 for found in kit_values(kit_text, rule))


@pytest.mark.parametrize("name", sorted(sky130.RULES))
def test_rule_value_is_the_kits(kit_text, name):
    value, rule = sky130.RULES[name]
    assert holds(kit_text, value, rule), f"{name} = {value}, the kit has {kit_values(kit_text, rule)} for {rule}"


@pytest.mark.parametrize("rule, value", [
    ("licon.1", 0.17), ("diff/tap.17", 0.33), ("hvntm.3", 0.185), ("licon.9 + psdm.5a", 0.235), ("licon.2c", 0.51)])
def test_one_grid_step_off_fails(kit_text, rule, value):
    assert holds(kit_text, value, rule)
    assert not holds(kit_text, value + 0.005, rule)
    assert not holds(kit_text, value - 0.005, rule)


def test_unknown_rule_holds_nothing(kit_text):
    assert not holds(kit_text, 0.17, "licon.99")


def test_garbled_tech_file_fails():
    with pytest.raises(ValueError, match="no drc section"):
        magic_values("tech\n  format 35\nend\n")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        kits.load("nokit")
