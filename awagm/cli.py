# ----------------------------------------------------------------------------
# cli.py    awagm command line
# ----------------------------------------------------------------------------

import argparse
import sys

from awagm import design, kit, netlist
from awagm.layout import placement
from awagm.layout import samples as samples_layout
from awagm.layout import stage as stage_layout

DESIGN = "design/sigmoid_neuron.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="awagm", description="gm/ID sizing of the sigmoid neuron")
    parser.add_argument("--design", default=DESIGN, help="sizing input (TOML)")
    parser.add_argument("--build", default="build", help="build folder")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write the schematic netlists and benches")
    commands.add_parser("layout", help="draw the layouts")
    arguments = parser.parse_args(argv)

    try:
        loaded = kit.load()
        stage = design.load_stage(arguments.design, loaded)

        # schematic
        if arguments.command == "netlist":
            for path in netlist.write(stage, arguments.design, f"{arguments.build}/netlist", loaded):
                print(f"awagm netlist: wrote {path}")
            path = netlist.write_benches(stage, arguments.design, f"{arguments.build}/benches")
            print(f"awagm netlist: wrote {path}")

        # layout
        elif arguments.command == "layout":
            path = stage_layout.write(stage, f"{arguments.build}/gds", f"{arguments.build}/layout", loaded)
            print(f"awagm layout: wrote {path}")
            path = samples_layout.write(f"{arguments.build}/gds", loaded)
            print(f"awagm layout: wrote {path}")
    except (design.DesignError, kit.KitError, placement.LayoutError) as error:
        print(f"awagm {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
