import dataclasses
import re
from pathlib import Path

from .template import BasaltError, read_text

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();,:])|(\\\n)|([^\s{}();,:"]+))', re.S)


@dataclasses.dataclass
class Group:
    kind: str
    names: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise BasaltError(f"{self.kind} {' '.join(self.names)} has {len(found)} {kind} groups{f' named {name}' if name else ''}, not one")
        return found[0]

    def numbers(self, key):
        value = self.attributes.get(key)
        if value is None:
            raise BasaltError(f"{self.kind} {' '.join(self.names)} has no {key}")
        text = " ".join(value) if isinstance(value, list) else str(value)
        try:
            return [float(word) for word in re.split(r"[\s,]+", text.replace('"', " ").strip()) if word]
        except ValueError:
            raise BasaltError(f"{self.kind} {' '.join(self.names)}: {key} holds something that is not a number") from None


def tokens(text, where):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise BasaltError(f"{where}: cannot read the Liberty at offset {position}")
            return
        position = match.end()
        comment, quoted, mark, _, word = match.groups()
        if quoted is not None:
            yield quoted[1:-1]
        elif mark is not None:
            yield mark
        elif word is not None:
            yield word
        elif comment is None and not match.group(0).strip():
            return


def parse(text, where="liberty"):
    """The library group of a Liberty text, with simple attributes as strings and complex ones as lists."""
    stream = list(tokens(text, where))
    stack = [Group("file", [])]
    k = 0

    def read_list():
        nonlocal k
        items = []
        while k < len(stream) and stream[k] != ")":
            if stream[k] != ",":
                items.append(stream[k])
            k += 1
        if k == len(stream):
            raise BasaltError(f"{where}: a list is not closed")
        k += 1
        return items

    while k < len(stream):
        word = stream[k]
        if word == "}":
            if len(stack) == 1:
                raise BasaltError(f"{where}: a group closes that never opened")
            stack.pop()
            k += 1
            continue
        if k + 1 >= len(stream):
            raise BasaltError(f"{where}: the text ends inside {word}")
        follow = stream[k + 1]
        if follow == ":":
            if k + 2 >= len(stream):
                raise BasaltError(f"{where}: {word} has no value")
            stack[-1].attributes[word] = stream[k + 2]
            k += 3
            if k < len(stream) and stream[k] == ";":
                k += 1
        elif follow == "(":
            k += 2
            items = read_list()
            if k < len(stream) and stream[k] == "{":
                group = Group(word, items)
                stack[-1].groups.append(group)
                stack.append(group)
                k += 1
            else:
                stack[-1].attributes[word] = items
                if k < len(stream) and stream[k] == ";":
                    k += 1
        else:
            raise BasaltError(f"{where}: cannot read '{word} {follow}'")
    if len(stack) != 1:
        raise BasaltError(f"{where}: {stack[-1].kind} {' '.join(stack[-1].names)} is not closed")
    libraries = stack[0].all("library")
    if len(libraries) != 1:
        raise BasaltError(f"{where}: the file holds {len(libraries)} library groups, not one")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BasaltError(f"{path} is missing")
    return parse(read_text(path), str(path))


def template_of(library, group):
    kind = "power_lut_template" if group.kind.endswith("_power") else "lu_table_template"
    found = [one for one in library.all(kind) if one.names == group.names]
    if len(found) != 1:
        raise BasaltError(f"{group.kind} uses template {' '.join(group.names)}, which the library defines {len(found)} times")
    return found[0]


def table(library, group):
    """(index_1, index_2, values as rows) of a timing table, its indices from the table or else its template."""
    owner = group if "index_1" in group.attributes else template_of(library, group)
    first = owner.numbers("index_1")
    second = owner.numbers("index_2") if "index_2" in owner.attributes else [0.0]
    values = group.numbers("values")
    if len(values) != len(first) * len(second):
        raise BasaltError(f"{group.kind}: {len(values)} values for a {len(first)} by {len(second)} table")
    return first, second, [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]


def middle(library, group):
    """The value at the middle point of a table, the figure that a specify block gives."""
    first, second, rows = table(library, group)
    return rows[len(first) // 2][len(second) // 2]


def at(library, group, points):
    """A table's value at {variable: value}, by linear interpolation on its grid, with values in library units.
    A point outside the grid is an error, since the table says nothing there."""
    template = template_of(library, group)
    variables = [template.attributes[key] for key in ("variable_1", "variable_2") if key in template.attributes]
    first, second, rows = table(library, group)
    where = []
    for variable, axis in zip(variables, [first, second]):
        if variable not in points:
            raise BasaltError(f"{group.kind}: no value given for {variable}")
        value = points[variable]
        if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
            raise BasaltError(f"{group.kind}: {variable} {value:g} lies outside its grid {axis[0]:g} to {axis[-1]:g}")
        k = max(0, min(len(axis) - 2, sum(1 for mark in axis if mark <= value) - 1))
        share = 0.0 if len(axis) == 1 else (value - axis[k]) / (axis[k + 1] - axis[k])
        where.append((k, share))
    if len(where) == 1:
        (k, share), = where
        column = [row[0] for row in rows]
        return column[k] + share * (column[min(k + 1, len(column) - 1)] - column[k])
    (i, a), (j, b) = where

    def corner(di, dj):
        return rows[min(i + di, len(first) - 1)][min(j + dj, len(second) - 1)]

    return (1 - a) * (1 - b) * corner(0, 0) + a * (1 - b) * corner(1, 0) + (1 - a) * b * corner(0, 1) + a * b * corner(1, 1)
