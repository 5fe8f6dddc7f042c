import math
import re

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]')


# liberty groups
class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, argument=None):
        found = [group for group in self.children(kind) if argument is None or group.arguments == [argument]]
        if len(found) != 1:
            what = kind + (f" ({argument})" if argument else "")
            raise ValueError(f"{self.kind} {' '.join(self.arguments)}: {len(found)} {what} groups, not one")
        return found[0]


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\[ \t]*\n", " ", text)
    position = 0
    for match in TOKEN.finditer(text):
        unread(text[position:match.start()])
        position = match.end()
        yield match.group(0)
    unread(text[position:])


def unread(gap):
    if gap.strip():
        raise ValueError(f"unreadable liberty text near {gap.strip()[:20]!r}")


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text):
    stream = list(tokens(text))
    top = Group("file", [])
    stack = [top]
    i = 0

    def take(expected=None):
        nonlocal i
        if i >= len(stream):
            raise ValueError("liberty text ends inside a statement")
        token = stream[i]
        if expected is not None and token != expected:
            raise ValueError(f"expected {expected!r} in liberty text, found {token!r}")
        i += 1
        return token

    while i < len(stream):
        name = take()
        if name == "}":
            if len(stack) == 1:
                raise ValueError("unbalanced } in liberty text")
            stack.pop()
            continue
        if name in "(){}:;,":
            raise ValueError(f"unexpected {name!r} in liberty text")

        separator = take()
        if separator == ":":
            value = take()
            take(";")
            stack[-1].attributes[name] = unquote(value)
        elif separator == "(":
            arguments = []
            while (token := take()) != ")":
                if token != ",":
                    arguments.append(unquote(token))
            after = take()
            if after == "{":
                group = Group(name, arguments)
                stack[-1].groups.append(group)
                stack.append(group)
            elif after == ";":
                stack[-1].complex[name] = arguments
            else:
                raise ValueError(f"expected {{ or ; after {name} (...), found {after!r}")
        else:
            raise ValueError(f"expected : or ( after {name!r}, found {separator!r}")

    if len(stack) != 1:
        raise ValueError("liberty text ends inside a group")
    return top


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text.strip()!r} is no number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text.strip()!r} is not finite")
    return value


def numbers(text, where):
    return [number(item, where) for item in text.split(",")]


# one timing table over input slew and load
class Table:
    def __init__(self, group, where):
        for name in ("index_1", "index_2", "values"):
            if len(group.complex.get(name, [])) < 1:
                raise ValueError(f"{where}: no {name}")
        if len(group.complex["index_1"]) != 1 or len(group.complex["index_2"]) != 1:
            raise ValueError(f"{where}: an index is not one list")
        self.slews = numbers(group.complex["index_1"][0], where)
        self.loads = numbers(group.complex["index_2"][0], where)
        self.values = [numbers(row, where) for row in group.complex["values"]]
        for name, index in (("index_1", self.slews), ("index_2", self.loads)):
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
                raise ValueError(f"{where}: {name} does not rise over two or more points")
        if len(self.values) != len(self.slews) or any(len(row) != len(self.loads) for row in self.values):
            raise ValueError(f"{where}: values are not {len(self.slews)} by {len(self.loads)}")

    # bilinear, as in STA. A point outside the grid is refused, because STA would extrapolate there.
    def at(self, slew, load):
        i = span(self.slews, slew, "slew")
        j = span(self.loads, load, "load")
        x = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        y = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        v = self.values
        return ((1 - x) * (1 - y) * v[i][j] + x * (1 - y) * v[i + 1][j]
                + (1 - x) * y * v[i][j + 1] + x * y * v[i + 1][j + 1])


def span(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{name} {value} lies outside the table, {index[0]} to {index[-1]}")
    return min(sum(1 for point in index if point <= value) - 1, len(index) - 2)
