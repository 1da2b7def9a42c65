# ----------------------------------------------------------------------
# test_tech.py          Kit layers and layout rules
# ----------------------------------------------------------------------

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
    with pytest.raises(VorsaError):
        tech.layers(path=path)


def test_missing_layer_properties(tmp_path):
    with pytest.raises(VorsaError):
        tech.layers(path=tmp_path / "none.lyp")


def test_layer_properties_not_utf8(tmp_path):
    path = tmp_path / "binary.lyp"
    path.write_bytes(b"<layer-properties>\xff\xfe</layer-properties>\n")
    with pytest.raises(VorsaError):
        tech.layers(path=path)


def test_rules_agree_with_kit():
    kit = tech.kit_rule_values()
    shared = sorted(set(tech.RULES) & set(kit))
    assert shared
    assert {name: tech.RULES[name] for name in shared} == {name: kit[name] for name in shared}


def test_unknown_kit():
    with pytest.raises(VorsaError):
        tech.kit_root("nokit")
