"""Kiesa command line"""

import sys

USAGE = """\
usage: kiesa COMMAND [ARGUMENTS]

commands:
  build switches     size the switches of design/switches.toml and write their views
  build cdac         size the capacitor array and write its views
  build comparator   write the views of the comparator
  build sampling     size the bootstrapped sampling switch and write its views
  build drivers      size the group drivers of the array and write their views
  build top          place the converter's cells and write the top cell's views
  fit device         fit k' and Vt of the thick-oxide devices at every corner
  fit mim            fit the MiM mismatch coefficient from the kit's Monte Carlo
  fit mismatch       fit A_VT and A_beta of the thick-oxide devices from the kit's Monte Carlo
  fit body           fit the threshold rise of the sampling switch with its source level
  size DESIGN        print the bounds on the unit capacitor and the winner
  laplace            solve the waffle gate crossing
  style              compare the switch styles for the rule file
  ratios             print Kiesa's W/L beside the extractor's for every switch
  sheet              simulate a drawn waffle gate as a resistive sheet
  check guard-ring CELL  check that every transistor of a cell has a closed tap ring
  check soa NETLIST CELL WAVEFORM PREFIX  check every device's voltages against the limits

Each command takes --help.
"""


def build_switches(argv):
    import argparse

    from kiesa.switches import build_switches as build

    parser = argparse.ArgumentParser(prog="kiesa build switches")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    build(args.root)
    return 0


def command(name):
    """Return the entry point of one command."""
    if name == ("build", "switches"):
        return build_switches
    if name == ("build", "cdac"):
        from kiesa.cdac import main
    elif name == ("build", "comparator"):
        from kiesa.comparator import main
    elif name == ("build", "drivers"):
        from kiesa.drivers import main
    elif name == ("build", "sampling"):
        from kiesa.sampling import main
    elif name == ("build", "top"):
        from kiesa.top import main
    elif name == ("fit", "body"):
        from kiesa.body import main
    elif name == ("fit", "device"):
        from kiesa.fit import main
    elif name == ("fit", "mim"):
        from kiesa.mim import main
    elif name == ("fit", "mismatch"):
        from kiesa.mismatch import main
    elif name == ("size",):
        from kiesa.sizing import main
    elif name == ("laplace",):
        from kiesa.laplace import main
    elif name == ("style",):
        from kiesa.ron import main
    elif name == ("ratios",):
        from kiesa.extracted import main
    elif name == ("sheet",):
        from kiesa.sheet import main
    elif name == ("check", "guard-ring"):
        from kiesa.checks.guard_ring import main
    elif name == ("check", "soa"):
        from kiesa.checks.soa import main
    else:
        return None
    return main


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)

    # Two-word commands first
    for words in (2, 1):
        entry = command(tuple(argv[:words])) if len(argv) >= words else None
        if entry:
            return entry(argv[words:])
    print(USAGE, end="", file=sys.stderr if argv and argv[0] not in ("-h", "--help") else sys.stdout)
    return 0 if argv and argv[0] in ("-h", "--help") else 2


if __name__ == "__main__":
    sys.exit(main())
