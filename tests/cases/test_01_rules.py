"""The rule table (tech/sky130A_rules.toml) agrees with the installed kit, and malformed tables are refused."""
import re
from pathlib import Path

import pytest

from goslice import GosliceError
from goslice.kitrules import kit_value
from goslice.tech import RULES_FILE, load_table

TOL = 1e-9
TABLE, LAYERS = load_table()
KIT_RULES = sorted(n for n, e in TABLE.items() if e["src"] != "project")


def rule_mismatch(name, entry):
    """None if the table value equals the kit's, else a one-line description."""
    try:
        kv = kit_value(entry)
    except GosliceError as e:      # the key no longer locates a kit value: that rule fails
        return f"{name}: {e}"
    if kv is None:
        return None
    if abs(kv - entry["value"]) > TOL:
        return f"{name}: table {entry['value']} != kit {kv} (src={entry['src']}, key={entry['key']!r})"
    return None


def mismatches(table):
    return {n: m for n, e in table.items() if (m := rule_mismatch(n, e))}


@pytest.mark.parametrize("name", KIT_RULES)
def test_rule_matches_kit(name):
    msg = rule_mismatch(name, TABLE[name])
    assert msg is None, msg


def test_table_has_kit_rules():
    assert len(KIT_RULES) > 40
    assert "poly.2" in KIT_RULES


def _entry_line_re(name):
    return re.compile(r'^("' + re.escape(name) + r'"\s*=\s*\{\s*value\s*=\s*)([^,]+)(,.*)$', re.M)


def _damaged(tmp_path, name, new_value_text, fname="damaged.toml"):
    text = RULES_FILE.read_text()
    pat = _entry_line_re(name)
    assert pat.search(text), f"entry {name} not found in {RULES_FILE}"
    out = tmp_path / fname
    out.write_text(pat.sub(lambda m: m.group(1) + new_value_text + m.group(3), text, count=1))
    return out


@pytest.mark.parametrize("name,new", [
    ("poly.2", "0.2"),            # magic
    ("licon.15", "0.11"),         # magiccif
    ("npc.1", "0.26"),            # klayout
    ("site.width", "0.47"),       # tlef
    ("nwell.y0", "1.3"),          # kitgds
    ("rail.met1.y1", "0.25"),     # kitlef
])
def test_damaged_copy_fails_exactly_that_rule(tmp_path, name, new):
    # a pristine copy agrees with the kit; the damaged one fails for exactly `name`
    assert TABLE[name]["src"] != "project"
    good = tmp_path / "good.toml"
    good.write_text(RULES_FILE.read_text())
    assert mismatches(load_table(good)[0]) == mismatches(TABLE)
    bad_table, _ = load_table(_damaged(tmp_path, name, new))
    assert bad_table[name]["value"] == float(new)
    bad = mismatches(bad_table)
    assert set(bad) - set(mismatches(TABLE)) == {name}, bad
    assert name in bad[name]


def _replace_line(tmp_path, name, new_line):
    text = RULES_FILE.read_text()
    pat = re.compile(r'^"' + re.escape(name) + r'"\s*=.*$', re.M)
    assert pat.search(text)
    out = tmp_path / "malformed.toml"
    out.write_text(pat.sub(lambda m: new_line, text, count=1))
    return out


@pytest.mark.parametrize("name,line", [
    ("poly.2", '"poly.2" = { src = "magic", key = "poly spacing < %d (poly.2)" }'),
    ("poly.2", '"poly.2" = { value = "0.21", src = "magic", key = "poly spacing < %d (poly.2)" }'),
    ("poly.2", '"poly.2" = { value = true, src = "magic", key = "poly spacing < %d (poly.2)" }'),
    ("poly.2", '"poly.2" = { value = 0.21, src = "magix", key = "poly spacing < %d (poly.2)" }'),
    ("site.width", '"site.width" = { value = 0.46, src = "tlef" }'),
])
def test_malformed_entry_is_refused(tmp_path, name, line):
    path = _replace_line(tmp_path, name, line)
    with pytest.raises(GosliceError) as ei:
        load_table(path)
    msg = str(ei.value)
    assert f"'{name}'" in msg and "\n" not in msg


@pytest.mark.parametrize("layer_value", ["[66]", "[66, 20, 1]", '["66", 20]', "[66.0, 20]", "66"])
def test_bad_layer_is_refused(tmp_path, layer_value):
    text = RULES_FILE.read_text()
    assert re.search(r"^poly = \[66, 20\]$", text, re.M)
    path = tmp_path / "badlayer.toml"
    path.write_text(re.sub(r"^poly = \[66, 20\]$", f"poly = {layer_value}", text, count=1, flags=re.M))
    with pytest.raises(GosliceError) as ei:
        load_table(path)
    assert "'poly'" in str(ei.value)


def test_non_toml_file_is_refused(tmp_path):
    path = tmp_path / "not_a_table.toml"
    path.write_text("this is [not toml = {\n")
    with pytest.raises(GosliceError) as ei:
        load_table(path)
    assert str(path) in str(ei.value) and "\n" not in str(ei.value)


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "nope.toml"
    with pytest.raises(GosliceError) as ei:
        load_table(path)
    assert str(path) in str(ei.value)


@pytest.mark.parametrize("entry", [
    dict(value=0.21, src="magic", key="no such rule message (zz.99)"),
    dict(value=0.1, src="klayout", key="no_such_rule"),
    dict(value=0.1, src="tlef", key="SITE.nosite SIZE 0"),
    dict(value=0.1, src="kitgds", key="sky130_fd_sc_hd__nocell 64/20 y0"),
    dict(value=0.1, src="kitlef", key="sky130_fd_sc_hd__inv_1 NOPIN met1 y0"),
    dict(value=0.1, src="magiccif", key="layer NOSUCH xx|grow"),
])
def test_unknown_key_is_an_error(entry):
    with pytest.raises(GosliceError) as ei:
        kit_value(entry)
    assert entry["key"] in str(ei.value)


def test_project_entry_has_no_kit_value():
    assert kit_value(TABLE["tap.pitch"]) is None
