"""tech.py: every rule value the generators draw to equals the kit's DRC rule table."""

import json
import os

import pytest

from clump import tech

RULES = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                     "drc", "rule_decks", "sg13g2_tech_default.json")


def kit_rules():
    if not os.path.exists(RULES):
        pytest.fail(f"the kit's rule table is missing: {RULES}")
    return json.load(open(RULES))["drc_rules"]


def test_rules_equal_the_kits_table():
    table = kit_rules()
    rules = [v for v in vars(tech).values() if isinstance(v, tech.Rule)]
    assert len(rules) > 10
    for r in rules:
        key = r.name.replace(".", "_")
        assert key in table, f"{r.name} is not in the kit's table"
        assert int(r) == round(table[key] * 1000), f"{r.name}: {int(r)} nm here, {table[key]} um in the kit"


def test_areas_equal_the_kits_table():
    table = kit_rules()
    areas = [v for v in vars(tech).values() if isinstance(v, tech.Area)]
    assert areas
    for a in areas:
        key = a.name.replace(".", "_")
        assert int(a) == round(table[key] * 1e6), f"{a.name}: {int(a)} nm² here, {table[key]} um² in the kit"


def test_snap():
    assert tech.snap(7) == 5 and tech.snap(8) == 10 and tech.snap(1000) == 1000
