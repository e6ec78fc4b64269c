import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BasaltError(Exception):
    """A source, a setting or a solver result that the generator cannot use."""


def nm(microns):
    return round(microns * 1000)


class Section:
    def __init__(self, name, values):
        self._name = name
        self._values = values

    def __getattr__(self, key):
        try:
            value = self._values[key]
        except KeyError:
            raise BasaltError(f"tech/template.toml has no {self._name}.{key}") from None
        return Section(f"{self._name}.{key}", value) if isinstance(value, dict) else value

    def nm(self, key):
        value = getattr(self, key)
        return [nm(one) for one in value] if isinstance(value, list) else nm(value)


def load_toml(path):
    path = Path(path)
    if not path.exists():
        raise BasaltError(f"{path} is missing")
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise BasaltError(f"{path} is not valid TOML: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise BasaltError(f"{path} is not UTF-8 text: byte {error.object[error.start]:#04x} at offset {error.start}") from None


def rule_values(data, path):
    """The kit rule values of [rules] by key. Each entry is {value, rule}, the value and the rule's name in the kit's manual."""
    values = {}
    for key, entry in data.get("rules", {}).items():
        if not isinstance(entry, dict) or "value" not in entry or "rule" not in entry:
            raise BasaltError(f"{path}: rules.{key} needs a value and the kit's rule name")
        values[key] = entry["value"]
    return values


def template(path=None):
    """The row template; rules.KEY reads as the rule's value, as the drawing uses it."""
    path = path or ROOT / "tech" / "template.toml"
    data = load_toml(path)
    return Section("template", {**data, "rules": rule_values(data, path)})


def hardening(path=None):
    return Section("hardening", load_toml(path or ROOT / "tech" / "hardening.toml"))
