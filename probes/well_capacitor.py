"""Well capacitor of the full netlists."""

import common
from iris_pincap.cells import cell_names
from iris_pincap.netlist import read_subckt

SCRIPT = "well_capacitor.py"
VARIANT = "full"
WELLS = ("VPB", "VNB")


def well_capacitors(subckt):
    """List the capacitors of a subcircuit between VPB and VNB, in either order."""
    missing = [name for name in WELLS if name not in subckt.ports]
    if missing:
        raise common.ProbeError(f"{subckt.name} has no port {', '.join(missing)}")
    return [capacitor for capacitor in subckt.capacitors if {capacitor.node1, capacitor.node2} == set(WELLS)]


def main():
    """Read each cell's full netlist, BUILD/netlists/full/sky130_fd_sc_hd__CELL.spice, with the project's
    netlist reader and table the total capacitance between VPB and VNB that Magic's full pass wrote.

    Name cells to read only those; without names the probe reads every cell of cells.toml. No deck runs.
    The README's section on the klayout-pex peer quotes the figures.
    """
    parser = common.parser(SCRIPT, main.__doc__, jobs=False)
    parser.add_argument("cells", nargs="*", help="cells to read (every cell of cells.toml)")
    args = parser.parse_args()

    # Check the inputs
    common.check_tree()
    names = args.cells or cell_names()
    common.check_build(args.build, [common.netlist(args.build, VARIANT, name) for name in names])

    # Add up the capacitors between the wells
    rows = []
    for name in names:
        path = common.netlist(args.build, VARIANT, name)
        found = well_capacitors(read_subckt(path))
        common.say(f"read {path}: {len(found)} capacitor{'' if len(found) == 1 else 's'} between VPB and VNB")
        rows.append([name, str(len(found)), " ".join(capacitor.name for capacitor in found) or "none",
                     f"{sum(capacitor.farads for capacitor in found) * 1e15:.3f}"])

    # Table each cell
    common.say()
    common.table(["cell", "capacitors", "names", "VPB to VNB fF"], rows)
    common.made_by()


if __name__ == "__main__":
    common.main(SCRIPT, main)
