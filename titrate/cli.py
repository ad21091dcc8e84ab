# ============================================================================
# cli.py    the titrate command
# ============================================================================

import argparse
import sys

from titrate import layout, netlist
from titrate.kit import KitError


def parser():
    top = argparse.ArgumentParser(prog="titrate",
                                  description="sizes, draws and signs off the wake-up clock")
    commands = top.add_subparsers(dest="command", required=True)
    for name, action, about in (
        ("netlist", netlist.build, "write the cell netlists of a design"),
        ("layout",  layout.build,  "draw the cell layouts of a design"),
    ):
        command = commands.add_parser(name, help=about)
        command.add_argument("design", help="design file, such as designs/wakeup_40mhz.toml")
        command.add_argument("out", help="output folder")
        command.set_defaults(action=action)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        for path in arguments.action(arguments.design, arguments.out):
            print(f"wrote {path}")
    except (netlist.NetlistError, layout.LayoutError, KitError) as error:
        print(f"titrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
