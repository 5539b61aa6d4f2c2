"""The rule and layer tables equal the kit's files, read independently here at test time."""
import json
import re

import pytest

from knip import kit, rules


def test_every_json_rule_is_served_unchanged():
    raw = json.loads(kit.kit_file(*rules.TECH_JSON).read_text())["drc_rules"]
    assert len(raw) > 300
    for key, value in raw.items():
        if not isinstance(value, (int, float)):
            with pytest.raises(rules.RuleError, match="no numeric value"):
                rules.rule(key)
            continue
        assert rules.rule(key.replace("_", ".", 1)) == pytest.approx(float(value))
        assert rules.rule(key) == pytest.approx(float(value))


def test_deck_only_rules_come_from_the_maximal_deck():
    deck = kit.kit_file(*rules.MAXIMAL_DECK).read_text()
    for name in ("npnG2.d.N_Activ", "npnG2.d1", "npnG2.c", "npn13G2.a", "Gat.c"):
        m = re.search(rf'output\("{re.escape(name)}", "[^"]*= ([0-9.]+)', deck)
        assert m, name
        assert rules.rule(name) == pytest.approx(float(m.group(1)))
    assert rules.rule("npnG2.d") == rules.rule("npnG2.d.NWell") == rules.rule("npnG2.d.nSD_block")


def test_thin_metal_family_maps_to_mn_keys():
    raw = json.loads(kit.kit_file(*rules.TECH_JSON).read_text())["drc_rules"]
    assert rules.rule("M2.b") == raw["Mn_b"] and rules.rule("M3.a") == raw["Mn_a"] and rules.rule("V2.a") == raw["Vn_a"]


def test_layers_equal_the_kit_layer_properties():
    lyp = kit.kit_file(*rules.LAYER_PROPERTIES).read_text()
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", lyp)
    assert len(pairs) > 100
    for name, lay, dt in pairs:
        assert rules.layer(name) == (int(lay), int(dt))
    assert rules.layer("Metal1") == rules.layer("Metal1.drawing")


@pytest.mark.parametrize("bad", ["M1.bb", "Gat.zz", "nonsense"])
def test_unknown_rule_is_a_clear_error(bad):
    with pytest.raises(rules.RuleError, match=f"unknown rule '{re.escape(bad)}'"):
        rules.rule(bad)


def test_unknown_layer_is_a_clear_error():
    with pytest.raises(rules.RuleError, match="unknown layer 'Metall1'.*Metal1"):
        rules.layer("Metall1")


def test_missing_pdk_root_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    kit.kit_dir.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
            kit.kit_dir()
    finally:
        monkeypatch.undo()
        kit.kit_dir.cache_clear()


def test_pdk_is_forced_whatever_the_shell_says(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    kit.force_pdk_env()
    assert __import__("os").environ["PDK"] == "ihp-sg13g2"
