import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)

    def line(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nets)} {self.model} {values}".strip()


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckt(path, name=None):
    """One subcircuit of a SPICE file, with instances whose parameters are written key=value."""
    path = Path(path)
    found, current = None, None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {current.name}")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            if name is None or current.name == name:
                found = current
            current = None
        elif current is not None and keyword[0] == "x":
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"{path}: can't read instance line '{line}'")
            current.instances.append(Instance(words[0], plain[:-1], plain[-1], params))
        elif current is not None and not keyword.startswith("."):
            raise NetlistError(f"{path}: only subcircuit instances are read here, not '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if found is None:
        raise NetlistError(f"{path}: no subcircuit {name or ''}".rstrip())
    return found


def integer(instance, key):
    for given, value in instance.params.items():
        if given.lower() == key.lower():
            if not re.fullmatch(r"\d+", value):
                raise NetlistError(f"{instance.name}: {key}={value} is not a whole number")
            return int(value)
    raise NetlistError(f"{instance.name} has no {key}")
