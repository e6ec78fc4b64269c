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
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BasaltError(f"{path} is not valid TOML: {error}") from None


def template(path=None):
    return Section("template", load_toml(path or ROOT / "tech" / "template.toml"))


def hardening(path=None):
    return Section("hardening", load_toml(path or ROOT / "tech" / "hardening.toml"))
