"""Level 1: the rule table and the layer map agree with the kit's own files."""
from obtick import layers, rules


def test_rule_table_matches_kit_rule_values():
    assert rules.compare_with_kit() == []


def test_rule_check_catches_a_wrong_value():
    bad = dict(rules.RULES)
    bad["M1.b"] = (0.17, bad["M1.b"][1])
    assert any("M1.b" in m for m in rules.compare_with_kit(bad))


def test_every_rule_carries_its_kit_name_and_text():
    for name, (value, text) in rules.RULES.items():
        assert "." in name or name == "grid"
        assert text and value >= 0


def test_layer_map_matches_kit_lyp():
    assert layers.compare_with_kit() == []
    wrong = dict(layers.LAYERS, prBoundary=(189, 0))
    assert any("prBoundary" in m for m in layers.compare_with_kit(wrong))
