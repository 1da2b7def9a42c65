# ----------------------------------------------------------------------
# test_tech.py          Kit layers and layout rules
# ----------------------------------------------------------------------
import json
import re

import pytest

from vorsa import tech
from vorsa.errors import VorsaError


@pytest.mark.parametrize("name, number", [("Activ", (1, 0)), ("DigiBnd", (16, 0)), ("Metal1", (8, 0))])
def test_kit_layer(name, number):
    assert tech.layers()[name] == number


def test_garbled_layer_properties(cases):
    with pytest.raises(VorsaError, match="x/y"):
        tech.layers(path=cases / "garbled.lyp")


def test_empty_layer_properties(tmp_path):
    path = tmp_path / "empty.lyp"
    path.write_text("")
    with pytest.raises(VorsaError, match=r"empty\.lyp: no layers found"):
        tech.layers(path=path)


def test_missing_layer_properties(tmp_path):
    with pytest.raises(VorsaError, match=r"none\.lyp not found \(layer properties\)"):
        tech.layers(path=tmp_path / "none.lyp")


def test_layer_properties_not_utf8(tmp_path):
    path = tmp_path / "binary.lyp"
    path.write_bytes(b"<layer-properties>\xff\xfe</layer-properties>\n")
    with pytest.raises(VorsaError, match=r"binary\.lyp: not UTF-8 text"):
        tech.layers(path=path)


def test_layer_properties_folder(tmp_path):
    with pytest.raises(VorsaError, match=f"{re.escape(str(tmp_path))}: cannot read"):
        tech.layers(path=tmp_path)


# ----------------------------------------------------------------------
# Rule values against the kit's DRC deck
# ----------------------------------------------------------------------
def test_every_rule_agrees_with_kit():
    kit = tech.kit_rule_values()
    assert {name: kit.get(name) for name in tech.RULES} == tech.RULES


@pytest.fixture
def rule_files(tmp_path):
    def write(rules, messages=""):
        table = tmp_path / "rules.json"
        table.write_text(json.dumps({"drc_rules": rules}))
        deck = tmp_path / "rules.drc"
        deck.write_text(messages)
        return tech.kit_rule_values(table=table, deck=deck)
    return write


def test_table_names_and_shared_metal_rules(rule_files):
    values = rule_files({"Cnt_c_digibnd": 0.05, "Mn_b": 0.21, "M3_b": 0.30, "Gat_a": "No value"})
    assert values["Cnt.c.digibnd"] == 0.05
    assert values["M2.b"] == values["M5.b"] == 0.21
    assert values["M3.b"] == 0.30
    assert "Gat.a" not in values


def test_deck_messages(rule_files):
    values = rule_files({"NW_c1": 0.62}, 'x.output("NW.c1.dig", "Min. NWell enclosure inside DigiBnd = 0.31")\n'
                                          'y.output("NW.c1", "Min. NWell enclosure = 0.99")\n')
    assert values["NW.c1.dig"] == 0.31
    assert values["NW.c1"] == 0.62


def test_rule_off_by_a_step_is_seen(rule_files):
    values = rule_files({**{name.replace(".", "_"): value for name, value in tech.RULES.items()}, "Act_b": 0.215})
    assert {name: values.get(name) for name in tech.RULES} != tech.RULES


@pytest.mark.parametrize("text", ["{", '{"rules": {}}', '{"drc_rules": ["Act_b"]}'], ids=["garbled", "no table", "list"])
def test_rule_table_unreadable(tmp_path, text):
    table = tmp_path / "rules.json"
    table.write_text(text)
    (tmp_path / "rules.drc").write_text("")
    with pytest.raises(VorsaError, match="rules.json: unreadable rule table"):
        tech.kit_rule_values(table=table, deck=tmp_path / "rules.drc")


def test_rule_deck_missing(tmp_path):
    table = tmp_path / "rules.json"
    table.write_text('{"drc_rules": {}}')
    with pytest.raises(VorsaError, match="none.drc not found"):
        tech.kit_rule_values(table=table, deck=tmp_path / "none.drc")


def test_unknown_kit():
    with pytest.raises(VorsaError):
        tech.kit_root("nokit")
