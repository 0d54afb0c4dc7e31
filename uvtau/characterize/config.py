# ==============================================================================
# config.py  corners and cell settings from the signoff files
# ==============================================================================

import ast
import operator
import os
import tomllib


class ConfigError(RuntimeError):
    pass


CONFIG = "signoff/uvtau.toml"

CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "hbt")
CELL_KEYS = ("levels", "fixture", "legal", "bias")


def read_toml(path):
    if not os.path.isfile(path):
        raise ConfigError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: {error}") from None


def load(root, path=CONFIG):
    """The configuration with its included files merged, corners by name."""
    data = read_toml(os.path.join(root, path))
    corners = {}
    for included in ([data["include"]] if isinstance(data.get("include"), str)
                     else data.get("include", [])):
        for corner in read_toml(os.path.join(root, included)).get("corner", []):
            corners[corner["name"]] = dict(corner)
    for corner in data.get("corner", []):
        corners.setdefault(corner["name"], {}).update(corner)
    data["corners"] = corners
    return data


def corners(data):
    """Corners with the keys a simulation needs, in the order given."""
    found = []
    for name, corner in data["corners"].items():
        missing = [k for k in ("process", "vdd", "temp") if k not in corner]
        if missing:
            raise ConfigError(f"corner {name} has no {', '.join(missing)}")
        found.append({k: corner[k] for k in CORNER_KEYS if k in corner})
    if not found:
        raise ConfigError("the configuration names no corner")
    return found


def cell_settings(data, cell):
    """levels, fixture, legal and bias of one cell, [library] values as defaults."""
    settings = {k: data.get("library", {}).get(k) for k in CELL_KEYS}
    for entry in data.get("cell", []):
        if entry.get("name") == cell:
            settings.update({k: entry[k] for k in CELL_KEYS if k in entry})
    return settings


# ---- level expressions -------------------------------------------------------

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub,
             ast.Mult: operator.mul, ast.Div: operator.truediv}


def voltage(expression, vdd):
    """Evaluate a level such as 'vdd - 0.85' at one supply."""
    if isinstance(expression, (int, float)):
        return float(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return float(vdd)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ConfigError(f"level {expression!r} is no arithmetic on vdd")

    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise ConfigError(f"level {expression!r} is no arithmetic on vdd") from None
    return walk(tree)


def cells_in(fixture, root):
    """Project cells instantiated by the X lines of a fixture."""
    names = {os.path.splitext(f)[0] for f in os.listdir(os.path.join(root, "cells"))
             if f.endswith(".cdl")}
    found = set()
    for line in fixture.splitlines():
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][0] in "xX" and words[-1] in names:
            found.add(words[-1])
    return found
