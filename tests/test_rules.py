"""The rule and layer tables equal the kit's files, read independently here at test time; a missing kit
piece or tool is named, one line each (check-env)."""
import json
import os
import re
import subprocess
import sys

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
    monkeypatch.setenv("PDK", "nokit")
    kit.force_pdk_env()
    assert __import__("os").environ["PDK"] == "ihp-sg13g2"


def _check_env(tmp_path, *, missing_tools=(), python_exe=True, spec_path=None):
    """`python -m knip check-env` on a PATH of stand-ins: every tool of kit.TOOLS but `missing_tools`,
    so that what is reported depends on the case, not on what this machine has installed."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in [*kit.TOOLS, "eda-python"]:
        if name not in missing_tools:
            stub = bin_dir / name
            stub.write_text("#!/bin/sh\nexit 0\n")
            stub.chmod(0o755)
    env = dict(os.environ, PATH=str(bin_dir), PYTHON_EXE=str(bin_dir / "eda-python"))
    if not python_exe:
        del env["PYTHON_EXE"]
    if spec_path:
        env["KNIP_SPEC"] = str(spec_path)
    return subprocess.run([sys.executable, "-m", "knip", "check-env"], cwd=kit.ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


def test_check_env_is_ready_when_nothing_is_missing(tmp_path):
    # the control for the cases below: the stand-ins alone satisfy check-env
    run = _check_env(tmp_path)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    assert run.stdout.startswith(f"environment ready: PDK={kit.PDK}")


@pytest.mark.parametrize("tool", list(kit.TOOLS))
def test_check_env_names_a_missing_tool_and_how_to_get_it(tmp_path, tool):
    run = _check_env(tmp_path, missing_tools=(tool,))
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("missing: ") and f"`{tool}` is not on PATH" in lines[0], lines[0]
    assert f"install {kit.TOOLS[tool]}" in lines[0], lines[0]
    assert "environment ready" not in run.stdout


def test_check_env_names_an_unset_python_exe(tmp_path):
    run = _check_env(tmp_path, python_exe=False)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("missing: PYTHON_EXE is not set") and "export PYTHON_EXE=" in lines[0], lines[0]


def test_check_env_gives_one_line_per_missing_piece(tmp_path):
    run = _check_env(tmp_path, missing_tools=("magic", "ngspice"), python_exe=False)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 3, run.stderr
    assert sum("PYTHON_EXE" in line for line in lines) == 1
    assert sum("`magic`" in line for line in lines) == 1 and sum("`ngspice`" in line for line in lines) == 1


def test_check_env_names_a_missing_spec(tmp_path):
    missing = tmp_path / "nowhere" / "knip.toml"
    run = _check_env(tmp_path, spec_path=missing)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and f"the KNIP specification {missing} is missing" in lines[0], run.stderr
