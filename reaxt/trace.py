"""Traced coordinates."""

import re

from reaxt import kit, rules

FUNCTIONS = ("half", "max", "min", "snap_up", "snap_down")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w]*(?:\.[\w]+)*)|(\d+(?:\.\d*)?)|([-+*/(),]))")


class TraceError(Exception):
    pass


class Value:
    """An integer number of nanometres and the expression that made it."""

    __slots__ = ("nm", "expr", "atomic")

    def __init__(self, nm, expr, atomic=False):
        if not isinstance(nm, int):
            raise TraceError(f"{expr} is not a whole number of nanometres: {nm}")
        self.nm, self.expr, self.atomic = nm, expr, atomic

    def _wrapped(self):
        return self.expr if self.atomic else f"({self.expr})"

    def __add__(self, other):
        other = _value(other)
        return Value(self.nm + other.nm, f"{self.expr} + {other.expr}")

    def __sub__(self, other):
        other = _value(other)
        return Value(self.nm - other.nm, f"{self.expr} - {other._wrapped()}")

    def __neg__(self):
        return Value(-self.nm, f"-{self._wrapped()}", True)

    def __mul__(self, other):
        other = _value(other)
        return Value(self.nm * other.nm, f"{self._wrapped()}*{other._wrapped()}", True)

    def __lt__(self, other):
        return self.nm < _value(other).nm

    def __le__(self, other):
        return self.nm <= _value(other).nm

    def __gt__(self, other):
        return self.nm > _value(other).nm

    def __ge__(self, other):
        return self.nm >= _value(other).nm

    def __repr__(self):
        return f"{self.nm} nm = {self.expr}"

    @property
    def um(self):
        return self.nm / 1000


def _value(item):
    if not isinstance(item, Value):
        raise TraceError(f"a bare number {item!r} was used in a traced expression; name it")
    return item


# sources of values

class Source:
    """The rule table, the kit constants and one cell's design parameters, with the names defined from them."""

    def __init__(self, table=None, parameters=None):
        self.table = table or rules.load()
        self.kit = kit.constants()
        self.parameters = dict(parameters or {})
        self.definitions = {}

    def rule(self, name, scope=""):
        return Value(self.table.nm(name, scope), name, True)

    def const(self, name):
        if name not in self.kit:
            raise TraceError(f"{name} is no kit constant")
        return Value(self.kit[name], name, True)

    def param(self, name):
        if name not in self.parameters:
            raise TraceError(f"{name} is no design parameter of this cell")
        return Value(self.parameters[name], name, True)

    def define(self, name, value):
        """Give a value a name, so that later expressions stay short."""
        if name in self.definitions or name in self.parameters or name in self.kit:
            raise TraceError(f"{name} is defined twice")
        self.definitions[name] = value
        return Value(value.nm, name, True)

    def half(self, value):
        """Half a value, rounded up to the grid, which widens what it bounds."""
        grid = self.kit["GRID"]
        nm = -(-value.nm // (2 * grid)) * grid
        return Value(nm, f"half({value.expr})", True)

    def length_for_area(self, name, across):
        """Least length on the grid that gives a shape of width across the area of rule name."""
        grid, area = self.kit["GRID"], self.table.area_nm2(name)
        nm = -(-area // across.nm)
        return Value(-(-nm // grid) * grid, f"snap_up({name} / {across._wrapped()})", True)

    def snap_up(self, value):
        grid = self.kit["GRID"]
        return Value(-(-value.nm // grid) * grid, f"snap_up({value.expr})", True)

    def snap_down(self, value):
        grid = self.kit["GRID"]
        return Value(value.nm // grid * grid, f"snap_down({value.expr})", True)


def largest(*values):
    best = max(values, key=lambda value: value.nm)
    return Value(best.nm, f"max({', '.join(value.expr for value in values)})", True)


def least(*values):
    best = min(values, key=lambda value: value.nm)
    return Value(best.nm, f"min({', '.join(value.expr for value in values)})", True)


# expression check

def names_in(expr):
    """The identifiers of an expression; a bare number or a stray character raises."""
    found, at = [], 0
    while at < len(expr):
        match = TOKEN.match(expr, at)
        if not match or match.end() == at:
            if expr[at:].strip() == "":
                break
            raise TraceError(f"cannot read {expr[at:]!r} in {expr!r}")
        name, number, _ = match.groups()
        if number is not None:
            raise TraceError(f"bare number {number} in {expr!r}")
        if name is not None and name not in FUNCTIONS:
            found.append(name)
        at = match.end()
    return found


def check(rows, definitions, table, constants, parameters):
    """Problems with a trace: every edge must resolve to rules, kit constants or design parameters, with no bare number."""
    rule_names = set(table.names())
    defined = {row["name"]: row["expression"] for row in definitions}
    problems, known = [], {}

    def resolves(name, seen=()):
        if name in known:
            return known[name]
        if name in rule_names or name in constants or name in parameters:
            known[name] = True
        elif name in defined and name not in seen and defined[name] != "parameter":
            try:
                inner = names_in(defined[name])
            except TraceError as error:
                problems.append(f"definition {name}: {error}")
                inner = []
            known[name] = bool(inner) and all(resolves(item, seen + (name,)) for item in inner)
        else:
            known[name] = False
        return known[name]

    for row in rows:
        where = f"{row['cell']} polygon {row['polygon']} {row['layer']} {row['side']}"
        try:
            found = names_in(row["expression"])
        except TraceError as error:
            problems.append(f"{where}: {error}")
            continue
        if not found:
            problems.append(f"{where}: {row['expression']!r} names no rule, kit constant or design parameter")
        for name in found:
            if not resolves(name):
                problems.append(f"{where}: {name} is no rule of the table, kit constant or design parameter")
    return problems
