import copy
from pathlib import Path

import pytest

from basalt import tables
from basalt.template import ROOT, BasaltError, load_toml

COMMITTED = ROOT / "doc" / "tables"


def test_committed_tables_equal_a_fresh_run(tmp_path):
    names = tables.write(tmp_path)
    committed = sorted(path.stem for path in COMMITTED.glob("*.rst") if path.stem.startswith("template_") or path.stem == "hardening")
    assert committed == names
    for name in names:
        assert (tmp_path / f"{name}.rst").read_text() == (COMMITTED / f"{name}.rst").read_text(), name


def test_every_template_number_is_in_a_table(tmp_path):
    tables.write(tmp_path)
    text = "".join(path.read_text() for path in tmp_path.glob("template_*.rst"))
    data = load_toml(ROOT / "tech" / "template.toml")
    for section, values in data.items():
        keys = values if isinstance(values, dict) else {section: values}
        for key in keys:
            assert f"{key}``" in text, f"{section}.{key}"


def test_key_without_words_is_refused():
    data = copy.deepcopy(load_toml(ROOT / "tech" / "template.toml"))
    data["bars"]["spare"] = 0.5
    with pytest.raises(BasaltError, match=r"keys without a description \['bars.spare'\]"):
        tables.template_tables(data)


def test_words_without_key_are_refused():
    data = copy.deepcopy(load_toml(ROOT / "tech" / "template.toml"))
    del data["nwell"]["bottom"]
    with pytest.raises(BasaltError, match=r"descriptions without a key \['nwell.bottom'\]"):
        tables.template_tables(data)


def test_rule_without_kit_name_is_refused():
    data = copy.deepcopy(load_toml(ROOT / "tech" / "template.toml"))
    data["rules"]["contact"] = {"value": 0.16}
    with pytest.raises(BasaltError, match="rules.contact needs a value and the kit's rule name"):
        tables.template_tables(data)


def test_hardening_rule_without_statement_is_refused():
    data = copy.deepcopy(load_toml(ROOT / "tech" / "hardening.toml"))
    del data["rule"][0]["statement"]
    with pytest.raises(BasaltError, match=r"rule HR.1 .*lacks \['statement'\]"):
        tables.hardening_table(data)


def test_garbled_toml_is_refused(tmp_path):
    path = Path(tmp_path) / "broken.toml"
    path.write_text("[site\nwidth = 0.48\n")
    with pytest.raises(BasaltError, match="is not valid TOML"):
        load_toml(path)
