import argparse
import sys

from .prims.errors import BadArgument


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


def typed(convert, noun):
    def parse(text):
        try:
            return convert(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not {noun}") from None
    return parse


def parser():
    top = Parser(prog="watl", description="SG13G2 layout primitives")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="kind", required=True, parser_class=Parser)

    pair = kinds.add_parser("pair", help="two matched devices in one row")
    pair.add_argument("--dev", default="npn13G2")
    pair.add_argument("--nx", type=nx_values, default=2, help="emitters of one unit, or one value per device (2,1)")
    pair.add_argument("--place", default="ABBA")
    pair.add_argument("--dummies", type=typed(int, "an integer"), default=1)
    pair.add_argument("--name", default="pair")
    pair.add_argument("--out", default=".")

    ring = kinds.add_parser("ring", help="a closed tap ring around a cell")
    ring.add_argument("--around", required=True)
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--net")
    ring.add_argument("--clearance", type=typed(float, "a number"), default=1.0, help="um from the cell's outline to the ring")
    ring.add_argument("--width", type=typed(float, "a number"), default=0.8, help="um of tap diffusion")
    ring.add_argument("--name")
    ring.add_argument("--out", default=".")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    from . import pdk, prims

    try:
        if arguments.kind == "pair":
            made = prims.pair(dev=arguments.dev, nx=arguments.nx, place=arguments.place,
                              dummies=arguments.dummies, name=arguments.name)
        else:
            made = prims.ring(arguments.around, kind=arguments.kind, net=arguments.net, name=arguments.name,
                              clearance=arguments.clearance, width=arguments.width)
    except BadArgument as error:
        print(f"watl: {error}", file=sys.stderr)
        return 2
    except pdk.KitError as error:
        print(f"watl: {error}", file=sys.stderr)
        return 1
    print(made.write(arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
