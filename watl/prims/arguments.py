import hashlib
import json
import math
import re
from decimal import Decimal
from fractions import Fraction

from .errors import BadArgument

RATIO_TERM = (1, 8)
UNITS = (1, 64)
GRID = 0.005
IDENTIFIER = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
INSTANCE = re.compile(r"[Xx][A-Za-z0-9_]+")      # a subcircuit instance, as the kit's devices are


def whole(argument, value, least, most):
    if isinstance(value, bool) or not isinstance(value, int) or not least <= value <= most:
        raise BadArgument(argument, f"'{value}' is out of range; allowed: whole numbers {least} to {most}")
    return value


def spelled(ratio):
    return ":".join(str(term) for term in ratio)


def ratio(value, more=False):
    """The terms of a ratio; two of them, or two or more with `more`."""
    count = "two or more" if more else "two"
    allowed = f"allowed: {count} whole numbers {RATIO_TERM[0]} to {RATIO_TERM[1]} such as 1:4"
    if not isinstance(value, (tuple, list)):
        raise BadArgument("--ratio", f"'{value}' is not a ratio; {allowed}")
    if len(value) < 2 or (len(value) > 2 and not more):
        raise BadArgument("--ratio", f"'{spelled(value)}' does not give {count} values; {allowed}")
    for term in value:
        if isinstance(term, bool) or not isinstance(term, int) or not RATIO_TERM[0] <= term <= RATIO_TERM[1]:
            raise BadArgument("--ratio", f"'{spelled(value)}' has a term out of range; {allowed}")
    return tuple(value)


def units(value, terms):
    """The unit count, which must add up to the ratio's terms where a ratio is given."""
    if value is not None:
        whole("--units", value, *UNITS)
    if terms is not None and value is not None and value != sum(terms):
        raise BadArgument("--units", f"'{value}' disagrees with the ratio {spelled(terms)}; allowed: {sum(terms)}"
                          " or leave it out")
    return value


def size(argument, value, least, largest=None):
    """A drawn size in um, at least the kit's minimum and on the 5 nm grid."""
    span = f"{least:g} to {largest:g} um" if largest else f"{least:g} um or more"
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadArgument(argument, f"'{value}' is not a size; allowed: {span}")
    if not value >= least:
        raise BadArgument(argument, f"'{value}' is below the kit's minimum; allowed: {span}")
    if largest and value > largest:
        raise BadArgument(argument, f"'{value}' is too large; allowed: {span}")
    if Fraction(str(value)) / Fraction(str(GRID)) % 1:
        raise BadArgument(argument, f"'{value}' is off the {GRID * 1000:g} nm grid; allowed: multiples of {GRID} um"
                          f" from {least:g} um")
    return value


def length(value):
    """A length in um as the netlist and the kit's PCells take it, such as 2u or 0.45u."""
    return f"{Decimal(str(value)).normalize():f}u"


def name(value):
    """A cell name, which is also the name of its subcircuit and of its files."""
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        raise BadArgument("--name", f"'{value}' is not a cell name; allowed: a letter, then letters, digits and _"
                          " (a SPICE and GDS name)")
    return value


def net(argument, value, example):
    """A net name of the netlist, or None where the caller keeps its default."""
    if value is not None and (not isinstance(value, str) or not NET.fullmatch(value)):
        raise BadArgument(argument, f"'{value}' is not a net name; allowed: letters, digits and _ such as {example}")
    return value


def named(value, kind, *parts):
    """The given name, or one made from the kind and every parameter that shapes the cell.

    Parts that are None are left out, so a parameter that does not apply leaves no trace, and each part
    carries its own prefix, so two different calls never make the same name.
    """
    if value is not None:
        return name(value)
    return name("_".join([kind, *(str(part) for part in parts if part is not None)]))


def token(value):
    """A number as a name takes it, such as 0p45 for 0.45 and 2 for 2.0."""
    return f"{Decimal(str(value)).normalize():f}".replace(".", "p")


def ratio_token(terms):
    return "to".join(str(term) for term in terms)


def digest(**values):
    """A short hash of the values that are set, for arguments too long to spell in a name, or None."""
    given = {key: value for key, value in values.items() if value is not None}
    if not given:
        return None
    text = json.dumps(given, sort_keys=True, default=sorted)
    return "h" + hashlib.sha1(text.encode()).hexdigest()[:8]


def instance_names(devices, dummy_name, defaults, dummy_default):
    """Device and dummy names as the netlist takes them, or BadArgument for the first that can't be used.

    SPICE ignores case, so XA and xa are one name.
    """
    count = len(defaults)
    noun = "instance name" if count == 1 else "instance names"
    such = f"such as {', '.join(defaults) if count < 4 else f'{defaults[0]}, {defaults[1]} ... {defaults[-1]}'}"
    if devices is not None:
        if isinstance(devices, str) or not isinstance(devices, (tuple, list)):
            raise BadArgument("devices", f"{devices!r} is not a list of names; allowed: {count} {noun} {such}")
        if len(devices) != count:
            raise BadArgument("devices", f"{devices!r} gives {len(devices)} names for {count} devices; allowed:"
                                         f" {count} {noun} {such}")
    given = [("devices", value) for value in devices or ()] + [("dummy_name", dummy_name)] * (dummy_name is not None)
    for argument, value in given:
        if not isinstance(value, str) or not INSTANCE.fullmatch(value):
            raise BadArgument(argument, f"{value!r} is not a subcircuit instance name; allowed: X or x, then"
                                        f" letters, digits and _ such as {defaults[0]}")
    names = list(devices) if devices is not None else list(defaults)
    dummy_name = dummy_default if dummy_name is None else dummy_name
    seen = set()
    for argument, value in [("devices", value) for value in names] + [("dummy_name", dummy_name)]:
        if value.lower() in seen:
            raise BadArgument(argument, f"'{value}' names two devices; allowed: distinct names (SPICE ignores case)")
        seen.add(value.lower())
    return names, dummy_name
