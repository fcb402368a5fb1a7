# ----------------------------------------------------------------------------
# cli.py    awagm command line
# ----------------------------------------------------------------------------

import argparse
import sys

from awagm import design, kit, netlist, noise, operating, plots, reach, size, tables
from awagm import neuron as neuron_equations
from awagm.layout import placement
from awagm.layout import samples as samples_layout
from awagm.layout import stage as stage_layout

DESIGN = "design/sigmoid_neuron.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="awagm", description="gm/ID sizing of the sigmoid neuron")
    parser.add_argument("--design", default=DESIGN, help="targets and fixed choices of the cell (TOML)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--sizing", help="sizing that netlist and layout read (default: BUILD/design/sigmoid_neuron.json)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="write the schematic netlists and benches")
    commands.add_parser("layout", help="draw the layouts")
    table = commands.add_parser("tables", help="build the gm/ID tables")
    table.add_argument("--device", action="append", choices=sorted(kit.FLAVOURS), help="flavour (repeatable)")
    table.add_argument("--corner", action="append", help="corner of the limits file (repeatable)")
    table.add_argument("--limits", default=tables.LIMITS, help="limits file that names the corners")
    table.add_argument("--workers", type=int, help="ngspice processes at once (default: usable cores)")
    commands.add_parser("plots", help="draw the gm/ID plots from the tables")
    sizing = commands.add_parser("size", help="operating points, R_AB and noise from the tables")
    sizing.add_argument("--limits", default=tables.LIMITS, help="limits file that names the corners")
    arguments = parser.parse_args(argv)

    try:
        loaded = kit.load()

        # tables and their plots
        if arguments.command == "tables":
            corners = tables.read_corners(arguments.limits)
            unknown = sorted(set(arguments.corner or []) - set(corners))
            if unknown:
                raise tables.TablesError(f"no corner {', '.join(unknown)} in {arguments.limits}; "
                                         f"known: {', '.join(corners)}")
            chosen = {name: corners[name] for name in corners if name in (arguments.corner or corners)}
            tables.build(arguments.device or list(kit.FLAVOURS), chosen, loaded, f"{arguments.build}/tables",
                         arguments.workers)
            return 0
        if arguments.command == "plots":
            for path in plots.write(f"{arguments.build}/tables", f"{arguments.build}/plots"):
                print(f"awagm plots: wrote {path}")
            return 0

        # sizes from the targets, and the sizing report
        sizing = arguments.sizing or f"{arguments.build}/design/sigmoid_neuron.json"
        if arguments.command == "size":
            corners = tables.read_corners(arguments.limits)
            root = f"{arguments.build}/tables"
            path, data = design.read(arguments.design)
            limits = tables.read_limits(arguments.limits)
            resolved, targets = size.resolve(data, path, loaded, corners, limits, root)

            # held steps and the ladder's reach from dc runs of the cell without mismatch
            targets["reach"] = reach.settle(resolved, path, loaded, corners, limits, f"the sizing of {path}")
            neuron = design.load_neuron(path, loaded, resolved)
            report = size.size(neuron, corners, loaded, root)
            report.update(design=resolved, targets=targets, source=str(path))
            print(f"awagm size: wrote {size.write(report, sizing)}")
            return 0

        neuron = design.load_neuron(sizing, loaded)
        stage = neuron.stage

        # schematic
        if arguments.command == "netlist":
            source = f"the sizing of {arguments.design}"
            for path in netlist.write(neuron, source, f"{arguments.build}/netlist", loaded):
                print(f"awagm netlist: wrote {path}")
            for path in netlist.write_benches(neuron, source, f"{arguments.build}/benches"):
                print(f"awagm netlist: wrote {path}")

        # layout
        elif arguments.command == "layout":
            path = stage_layout.write(stage, f"{arguments.build}/gds", f"{arguments.build}/layout", loaded)
            print(f"awagm layout: wrote {path}")
            path = samples_layout.write(f"{arguments.build}/gds", loaded)
            print(f"awagm layout: wrote {path}")
    except (design.DesignError, kit.KitError, placement.LayoutError, tables.TablesError, size.SizeError,
            reach.ReachError, neuron_equations.SizingError, operating.OperatingError, noise.NoiseError) as error:
        print(f"awagm {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
