import tomllib

import pytest

from edkeep import rules


@pytest.fixture(scope="module")
def kit():
    return rules.kit_rules()


def write_table(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return path


def test_table_is_within_kit(kit):
    table = rules.load(kit=kit)
    assert table["gate_length_n"] == 0.45
    assert table["psd_to_ngate"] == 0.40


def test_every_entry_names_a_kit_rule(kit):
    entries = tomllib.loads(rules.RULES.read_text())
    for name, entry in entries.items():
        assert entry["rule"] in kit, name


@pytest.mark.parametrize("kind, step", [("min", -0.005), ("max", 0.005), ("exact", 0.005), ("exact", -0.005)])
def test_looser_by_one_grid_step_fails(tmp_path, kit, kind, step):
    rule = {"min": "M1.b", "max": "LU.a", "exact": "Cnt.a"}[kind]
    value = round(kit[rule] + step, 3)
    path = write_table(tmp_path, f'x = {{value = {value}, rule = "{rule}", kind = "{kind}"}}\n')
    with pytest.raises(rules.RuleError, match=rf"rules.toml:1: x = {value} breaks {rule}"):
        rules.load(path, kit=kit)


@pytest.mark.parametrize("kind, step", [("min", 0.005), ("max", -0.005)])
def test_stricter_by_one_grid_step_passes(tmp_path, kit, kind, step):
    rule = {"min": "M1.b", "max": "LU.a"}[kind]
    value = round(kit[rule] + step, 3)
    path = write_table(tmp_path, f'x = {{value = {value}, rule = "{rule}", kind = "{kind}"}}\n')
    assert rules.load(path, kit=kit) == {"x": value}


def test_unknown_rule_fails(tmp_path, kit):
    path = write_table(tmp_path, 'a = {value = 0.2, rule = "M1.a"}\nb = {value = 0.2, rule = "M1.zz"}\n')
    with pytest.raises(rules.RuleError, match=r"rules.toml:2: b names M1.zz, which the kit does not have"):
        rules.load(path, kit=kit)


def test_missing_table_fails(tmp_path, kit):
    with pytest.raises(rules.RuleError, match=r"absent.toml: cannot read"):
        rules.load(tmp_path / "absent.toml", kit=kit)


@pytest.mark.parametrize("text, message", [
    ('a = {value = 0.2, rule = "M1.a"\n', r"rules.toml.*line 1"),
    ('a = {value = 0.2, rule = "M1.a"}\nb = 0.3\n', r"rules.toml:2: b needs value and rule"),
    ('a = {rule = "M1.a"}\n', r"rules.toml:1: a needs value and rule"),
    ('a = {value = "wide", rule = "M1.a"}\n', r"rules.toml:1: a has no usable value"),
    ('a = {value = 0.2, rule = "M1.a", kind = "most"}\n', r"rules.toml:1: a has kind 'most'"),
])
def test_garbled_table_fails(tmp_path, kit, text, message):
    with pytest.raises(rules.RuleError, match=message):
        rules.load(write_table(tmp_path, text), kit=kit)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(rules.RuleError, match="KLayout DRC folder is missing"):
        rules.kit_rules()
