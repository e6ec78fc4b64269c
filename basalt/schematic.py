import dataclasses
import re
from pathlib import Path

from .template import BasaltError, read_text

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclasses.dataclass
class Schematic:
    name: str
    ports: list
    devices: list

    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.terminals[:3]))
        return list(found)


def microns(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?\d+)?)([unm]?)", text.lower())
    if not match:
        raise BasaltError(f"{where}: cannot read the size '{text}'")
    return round(float(match[1]) * SCALE[match[2]], 6)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines, number = [], 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BasaltError(f"line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read(path, name=None):
    path = Path(path)
    if not path.exists():
        raise BasaltError(f"{path} is missing")
    name = name or path.stem
    found, inside = None, False
    for number, line in logical_lines(read_text(path)):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise BasaltError(f"{where}: .subckt without a name")
            inside = words[1] == name
            if inside:
                found = Schematic(name, words[2:], [])
        elif head == ".ends":
            inside = False
        elif head in (".end", ".global", ".param", ".include", ".lib"):
            continue
        elif not inside:
            raise BasaltError(f"{where}: '{line[:60]}' lies outside the .subckt of {name}")
        elif head.startswith("m") or head.startswith("x"):
            found.devices.append(device(words, where))
        else:
            raise BasaltError(f"{where}: cannot read '{line[:60]}'; a cell holds only MOS devices")
    if found is None:
        raise BasaltError(f"{path} has no .subckt {name}")
    if len(set(found.ports)) != len(found.ports):
        raise BasaltError(f"{path}: a port of {name} is named twice")
    names = [one.name for one in found.devices]
    if len(set(names)) != len(names):
        raise BasaltError(f"{path}: a device of {name} is named twice")
    return found


def device(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) != 5:
        raise BasaltError(f"{where}: a MOS device needs drain, gate, source, body and model, and '{' '.join(words)[:60]}' has {len(positional)} words")
    model = positional[4]
    if model not in MODELS:
        raise BasaltError(f"{where}: unknown device model '{model}'; the library uses {', '.join(MODELS)}")
    for key in ("w", "l"):
        if key not in settings:
            raise BasaltError(f"{where}: {words[0]} has no {key.upper()}")
    if set(settings) - {"w", "l", "ng", "m"}:
        raise BasaltError(f"{where}: {words[0]} sets {', '.join(sorted(set(settings) - {'w', 'l', 'ng', 'm'}))}, which the generator cannot draw")
    for key in ("ng", "m"):
        if settings.get(key, "1") != "1":
            raise BasaltError(f"{where}: {words[0]} sets {key}; write each finger as a device of its own")
    return Device(words[0], *positional[:4], model, microns(settings["w"], where), microns(settings["l"], where))
