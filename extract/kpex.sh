#!/usr/bin/env bash
# klayout-pex extraction of one cell
#
# Run this script as
#   extract/kpex.sh CELL OUT
# where CELL is the cell's name less the library prefix, such as clkbuf_8, and OUT
# is the folder to write, which the script empties first. It runs kpex's 2.5D
# engine in coupling-capacitance mode on the cell in the kit's GDS library and
# writes OUT/CELL.spice, with kpex's own log in OUT/kpex.log.
#
# These variables of the environment are read.
#   PDK_ROOT  the folder of the process kits, which holds sky130A
#   KPEX      the kpex command (default .venv-kpex/bin/kpex of this work tree)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
library=sky130_fd_sc_hd

# Stop with a message naming the cell
fail() {
    echo "kpex.sh: ${cell:-?}: $1" >&2
    exit 1
}

# Read the parameters
if [ $# -ne 2 ] || [ -z "$1" ] || [ -z "$2" ]; then
    echo "usage: extract/kpex.sh CELL OUT" >&2
    exit 2
fi
cell=$1
out=$2
kpex=${KPEX:-$root/.venv-kpex/bin/kpex}
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
gds=$PDK_ROOT/sky130A/libs.ref/$library/gds/$library.gds
[ -x "$kpex" ] || fail "kpex is not installed at $kpex; run make kpex-venv"
[ -f "$gds" ] || fail "the kit's GDS library $gds is missing"

# Empty the output folder
rm -rf "$out"
mkdir -p "$out"
netlist=$out/$cell.spice
log=$out/kpex.log

# Run the 2.5D engine on the kit's GDS
echo "kpex.sh: $cell: klayout-pex 2.5D on $gds"
started=$(date +%s)
if ! "$kpex" extract --pdk sky130A --2.5D --mode CC \
        --gds "$gds" --cell "${library}__$cell" \
        --out-dir "$out" --out-netlist "$netlist" >"$log" 2>&1; then
    tail -n 12 "$log" >&2
    fail "kpex failed; see $log"
fi
[ -s "$netlist" ] || fail "kpex wrote no netlist $netlist; see $log"
grep -qi "^\.subckt ${library}__$cell\b" "$netlist" || fail "$netlist holds no subcircuit ${library}__$cell"
echo "kpex.sh: $cell: wrote $netlist in $(( $(date +%s) - started )) s"
