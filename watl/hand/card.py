import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from watl import pdk

DEVICE = "npn13G2"
MODEL_FILE = "sg13g2_hbt_mod.lib"
CORNER_FILE = "cornerHBT.lib"


class CardError(pdk.KitError):
    """A model card, corner section or card header that can't be read; the message names the file."""


def models_folder():
    return pdk.kit_root() / "libs.tech" / "ngspice" / "models"


# STATEMENTS

def _read(path):
    try:
        # The card's header writes micro as a Latin-1 byte
        return Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise CardError(f"can't read {Path(path).name} ({error})") from None


def _statements(lines):
    """Joins SPICE continuation lines and drops comments."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def _assignments(text):
    """name = value pairs of a .param or .model statement; a quoted value may hold spaces."""
    return {name.lower(): value for name, value in
            re.findall(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|[^\s'\"=]+)", text)}


# EXPRESSIONS

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names, where="card"):
    """A card expression of numbers, names and arithmetic; anything else, or a result that is not finite, fails."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ValueError(f"unknown name {node.id}")
            return float(names[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError("not a number, a name or arithmetic")

    try:
        value = walk(ast.parse(text.strip().strip("'\""), mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError, OverflowError) as error:
        raise CardError(f"{where}: can't evaluate '{text}' ({error})") from None
    if not math.isfinite(value):
        raise CardError(f"{where}: '{text}' is not finite")
    return value


# KIT FILES

def corner_factors(corner="typ", path=None):
    """The .param values of one section hbt_{corner} of cornerHBT.lib."""
    path = Path(path or models_folder() / CORNER_FILE)
    inside, found, values = False, False, {}
    for statement in _statements(_read(path).splitlines()):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == f"hbt_{corner}"
            found = found or inside
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".param":
            for name, value in _assignments(statement[len(words[0]):]).items():
                values[name] = evaluate(value, {}, f"{path.name} hbt_{corner} {name}")
    if not found:
        raise CardError(f"{path.name} has no section hbt_{corner}")
    return values


def subcircuit(path=None, name=DEVICE):
    """The .param defaults and the model parameters of one subcircuit, as expression text."""
    path = Path(path or models_folder() / MODEL_FILE)
    statements = _statements(_read(path).splitlines())
    start = next((index for index, statement in enumerate(statements)
                  if re.fullmatch(rf"\.subckt\s+{name}(\s.*)?", statement, re.IGNORECASE)), None)
    if start is None:
        raise CardError(f"{path.name} has no subcircuit {name}")
    defaults, model = {}, {}
    for statement in statements[start + 1:]:
        keyword = statement.split()[0].lower()
        if keyword == ".ends":
            return defaults, model
        if keyword == ".param":
            defaults.update(_assignments(statement[len(keyword):]))
        elif keyword == ".model":
            model.update(_assignments(statement.split(None, 3)[3] if len(statement.split()) > 3 else ""))
    raise CardError(f"{path.name}: subcircuit {name} has no .ends")


# PARAMETERS

def parameters(wanted, nx, corner="typ", temp=27, folder=None):
    """Model parameters of npn13G2 at Nx, an HBT corner and a temperature in C, evaluated from the kit files."""
    folder = Path(folder) if folder is not None else models_folder()
    names = corner_factors(corner, folder / CORNER_FILE)
    defaults, model = subcircuit(folder / MODEL_FILE)

    # Nx of the instance replaces the default before the other defaults see it
    given = {"nx": nx, "temper": temp}
    for name, value in defaults.items():
        names[name] = given[name] if name in given else evaluate(value, names, f"{MODEL_FILE} {DEVICE} {name}")
    names.update(given)

    values = {}
    for name in wanted:
        if name.lower() not in model:
            raise CardError(f"{MODEL_FILE}: the {DEVICE} card has no parameter {name}")
        values[name] = evaluate(model[name.lower()], names, f"{MODEL_FILE} {DEVICE} {name}")
    return values


def card_value(name, nx, corner="typ", temp=27, folder=None):
    return parameters([name], nx, corner, temp, folder)[name]


@dataclass(frozen=True)
class Card:
    nx: int
    corner: str
    rbx: float                  # Ohm
    rbi: float                  # Ohm, at zero bias
    re: float                   # Ohm
    rth: float                  # K/W
    cth: float                  # J/K

    @property
    def base_ohm(self):
        return self.rbx + self.rbi

    @property
    def thermal_pole_hz(self):
        return 1 / (2 * math.pi * self.rth * self.cth)


def read_card(nx, corner="typ", temp=27, folder=None):
    """rbx, rbi, re, rth and cth of npn13G2; every one must be positive."""
    values = parameters(("rbx", "rbi", "re", "rth", "cth"), nx, corner, temp, folder)
    for name, value in values.items():
        if not value > 0:
            raise CardError(f"{MODEL_FILE}: {name} of {DEVICE} is {value:g} at Nx={nx}")
    return Card(nx, corner, **values)


# HEADER

def _header(path=None):
    """The comment block in front of the npn13G2 subcircuit."""
    path = Path(path or models_folder() / MODEL_FILE)
    lines = _read(path).splitlines()
    start = next((number for number, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{DEVICE}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise CardError(f"{path.name} has no subcircuit {DEVICE}")
    header = []
    for line in reversed(lines[:start]):
        if line.strip() and not line.lstrip().startswith("*"):
            break
        header.append(line)
    return path, "\n".join(reversed(header))


def emitter_area(path=None):
    """Mask area of one emitter in um2."""
    path, header = _header(path)
    found = re.search(r"Emitter size \(mask\):\s*Nx\s*\*\s*\(\s*([\d.]+)\s*x\s*([\d.]+)\s*\)", header)
    if not found:
        raise CardError(f"{path.name}: no mask emitter size in the header of {DEVICE}")
    return float(found.group(1)) * float(found.group(2))


def valid_ic_ma(path=None):
    """Upper collector current of the card's valid range, in mA per emitter."""
    path, header = _header(path)
    found = re.search(r"ic:\s*<\s*\(\s*([\d.eE+-]+)\s*\*\s*Nx\s*\)\s*A", header)
    if not found:
        raise CardError(f"{path.name}: no valid collector current in the header of {DEVICE}")
    return float(found.group(1)) * 1e3
