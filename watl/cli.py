import argparse
import sys

from .prims.errors import BadArgument, NotWritten

NAME_HELP = "cell and file name: a letter, then letters, digits and _ (default: made from the parameters)"


class Parser(argparse.ArgumentParser):
    """Reports bad input on one line and exits with status 2."""

    def error(self, message):
        print(f"watl: {message}", file=sys.stderr)
        sys.exit(2)


def nx_values(text):
    try:
        values = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a count; allowed: integers 1 to 10, one or one per"
                                         " device such as 2,1") from None
    return values[0] if len(values) == 1 else values


def ratio_values(text):
    try:
        return tuple(int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a ratio; allowed: two or more whole numbers 1 to 8"
                                         " such as 1:4") from None


def net_values(text):
    parts = tuple(text.split(","))
    return parts[0] if len(parts) == 1 else parts


def typed(convert, noun):
    def parse(text):
        try:
            return convert(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not {noun}") from None
    return parse


def mos_size(command):
    command.add_argument("--w", type=typed(float, "a number"), help="um of one unit, all fingers")
    command.add_argument("--l", type=typed(float, "a number"), help="um")
    command.add_argument("--ng", type=typed(int, "an integer"), help="fingers of one unit")


def given(arguments, *names):
    """The options that were given, so that each function keeps its own defaults."""
    return {name: getattr(arguments, name) for name in names if getattr(arguments, name) is not None}


def parser():
    top = Parser(prog="watl", description="SG13G2 layout primitives")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=Parser)

    pair = kinds.add_parser("pair", help="two matched devices in one row")
    pair.add_argument("--dev", default="npn13G2")
    pair.add_argument("--nx", type=nx_values, help="emitters of one unit, or one value per device (2,1)")
    mos_size(pair)
    pair.add_argument("--place", default="ABBA")
    pair.add_argument("--dummies", type=typed(int, "an integer"))
    pair.add_argument("--nwell", help="n-well net of a pmos")
    pair.add_argument("--part", action="store_true", default=None,
                      help="npn13G2 only: the bare row, for a parent that adds the ptap ring")
    pair.add_argument("--name", help=NAME_HELP)
    pair.add_argument("--out", default=".")

    mirror = kinds.add_parser("mirror", help="reference and output units of a current mirror")
    mirror.add_argument("--dev", default="sg13_hv_nmos")
    mirror.add_argument("--ratio", type=ratio_values, help="reference to outputs, such as 1:4 or 1:4:2")
    mos_size(mirror)
    mirror.add_argument("--centroid", action=argparse.BooleanOptionalAction, default=None,
                        help="units on a common centroid (the default) or side by side")
    mirror.add_argument("--rows", type=typed(int, "an integer"))
    mirror.add_argument("--dummies", type=typed(int, "an integer"))
    mirror.add_argument("--nwell", help="n-well net of a pmos")
    mirror.add_argument("--sources", type=net_values,
                        help="source net of every device, or one per device with the reference's first (a,b)")
    mirror.add_argument("--name", help=NAME_HELP)
    mirror.add_argument("--out", default=".")

    resarray = kinds.add_parser("resarray", help="a row of resistor units")
    resarray.add_argument("--dev", default="rppd")
    resarray.add_argument("--units", type=typed(int, "an integer"))
    resarray.add_argument("--w", type=typed(float, "a number"), help="um")
    resarray.add_argument("--l", type=typed(float, "a number"), help="um")
    resarray.add_argument("--connect", help="separate, series or parallel")
    resarray.add_argument("--ratio", type=ratio_values, help="two matched values, such as 1:4")
    resarray.add_argument("--dummies", type=typed(int, "an integer"))
    resarray.add_argument("--name", help=NAME_HELP)
    resarray.add_argument("--out", default=".")

    caparray = kinds.add_parser("caparray", help="capacitor units on a common centroid")
    caparray.add_argument("--dev", default="cap_cmim")
    caparray.add_argument("--units", type=typed(int, "an integer"))
    caparray.add_argument("--w", type=typed(float, "a number"), help="um")
    caparray.add_argument("--l", type=typed(float, "a number"), help="um")
    caparray.add_argument("--ratio", type=ratio_values, help="two matched values, such as 1:4")
    caparray.add_argument("--dummies", type=typed(int, "an integer"), help="rings of dummy units")
    caparray.add_argument("--name", help=NAME_HELP)
    caparray.add_argument("--out", default=".")

    ring = kinds.add_parser("ring", help="a closed tap ring around a cell")
    ring.add_argument("--around", required=True)
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--net")
    ring.add_argument("--clearance", type=typed(float, "a number"), help="um from the cell's outline to the ring (1)")
    ring.add_argument("--width", type=typed(float, "a number"), help="um of tap diffusion (0.8)")
    ring.add_argument("--name", help=NAME_HELP)
    ring.add_argument("--out", default=".")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    from . import pdk, prims

    try:
        if arguments.kind == "pair":
            made = prims.pair(**given(arguments, "dev", "nx", "w", "l", "ng", "place", "dummies", "nwell", "part",
                                      "name"))
        elif arguments.kind == "mirror":
            made = prims.mirror(**given(arguments, "dev", "ratio", "w", "l", "ng", "centroid", "rows", "dummies",
                                        "nwell", "sources", "name"))
        elif arguments.kind == "resarray":
            made = prims.resarray(**given(arguments, "dev", "units", "w", "l", "connect", "ratio", "dummies", "name"))
        elif arguments.kind == "caparray":
            made = prims.caparray(**given(arguments, "dev", "units", "w", "l", "ratio", "dummies", "name"))
        else:
            made = prims.ring(arguments.around, **given(arguments, "kind", "net", "clearance", "width", "name"))
        written = made.write(arguments.out)
    except (BadArgument, NotWritten) as error:
        print(f"watl: {error}", file=sys.stderr)
        return 2
    except pdk.KitError as error:
        print(f"watl: {error}", file=sys.stderr)
        return 1
    print(written)
    return 0


if __name__ == "__main__":
    sys.exit(main())
