"""tech.py: every rule value the generators draw to equals the kit's DRC rule table."""

import glob
import json
import os
import re

import pytest

from clump import tech

RULES = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                     "drc", "rule_decks", "sg13g2_tech_default.json")


def kit_rules():
    """The kit's rule table, keyed in lower case: the deck prints MIM.a where the table has Mim_a."""
    if not os.path.exists(RULES):
        pytest.fail(f"the kit's rule table is missing: {RULES}")
    table = json.load(open(RULES))["drc_rules"]
    keyed = {key.lower(): value for key, value in table.items()}
    assert len(keyed) == len(table)
    return keyed


def test_rules_equal_the_kits_table():
    table = kit_rules()
    rules = [v for v in vars(tech).values() if isinstance(v, tech.Rule)]
    assert len(rules) > 10
    for r in rules:
        key = r.name.replace(".", "_").lower()
        assert key in table, f"{r.name} is not in the kit's table"
        assert int(r) == round(table[key] * 1000), f"{r.name}: {int(r)} nm here, {table[key]} um in the kit"


def test_areas_equal_the_kits_table():
    table = kit_rules()
    areas = [v for v in vars(tech).values() if isinstance(v, tech.Area)]
    assert areas
    for a in areas:
        key = a.name.replace(".", "_").lower()
        assert int(a) == round(table[key] * 1e6), f"{a.name}: {int(a)} nm² here, {table[key]} um² in the kit"


def test_sections_equal_the_kits_decks():
    # The per-section decks print each rule as "6.11. MIM.c : ...", which gives its section.
    decks = glob.glob(os.path.join(os.path.dirname(RULES), "*", "*.drc"))
    if not decks:
        pytest.fail(f"the kit's section decks are missing beside {RULES}")
    printed = {}
    for path in decks:
        for name, section in re.findall(r"output\('([^']+)',\s*\"(\d+\.\d+)\.", open(path).read()):
            printed[name] = section
    checked = 0
    for rule in vars(tech).values():
        if isinstance(rule, (tech.Rule, tech.Area)) and rule.name in printed:
            assert rule.section == printed[rule.name], \
                f"{rule.name}: section {rule.section} here, {printed[rule.name]} in the kit"
            checked += 1
    assert checked > 10


def test_snap():
    assert tech.snap(7) == 5 and tech.snap(8) == 10 and tech.snap(1000) == 1000
