"""Kiesa command line"""

import argparse
import sys


def build(args):
    from kiesa.switches import build_switches

    if args.what == "switches":
        build_switches(args.root)
    return 0


def fit(args):
    if args.what == "device":
        from kiesa.fit import main as fit_device

        return fit_device(args.rest)
    from kiesa.mim import main as fit_mim

    return fit_mim(args.rest)


def size(args):
    from kiesa.sizing import main as size_main

    return size_main([args.design] + args.rest)


def laplace(args):
    from kiesa.laplace import main as laplace_main

    return laplace_main(args.rest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kiesa", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    # Views
    command = commands.add_parser("build", help="size and write the views of a library")
    command.add_argument("what", choices=["switches"])
    command.add_argument("--root", default=".", help="project root")
    command.set_defaults(run=build)

    # Fits
    command = commands.add_parser("fit", help="fit device or capacitor data from ngspice")
    command.add_argument("what", choices=["device", "mim"])
    command.add_argument("rest", nargs=argparse.REMAINDER)
    command.set_defaults(run=fit)

    # Converter sizing
    command = commands.add_parser("size", help="size the converter from its design file")
    command.add_argument("design")
    command.add_argument("rest", nargs=argparse.REMAINDER)
    command.set_defaults(run=size)

    # Waffle solver
    command = commands.add_parser("laplace", help="solve the waffle crossing")
    command.add_argument("rest", nargs=argparse.REMAINDER)
    command.set_defaults(run=laplace)

    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
