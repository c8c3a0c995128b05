#!/bin/sh
# netlist SCHEMATIC into OUT_DIR/<cell>.spice with the project's xschemrc
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 SCHEMATIC OUT_DIR" >&2
    exit 2
fi
schematic=$1
out=$2
cell=$(basename "$schematic" .sch)
rcfile=$(cd "$(dirname "$0")/.." && pwd)/xschem/xschemrc

command -v xschem >/dev/null || { echo "netlist.sh: xschem is not installed" >&2; exit 1; }
[ -f "$schematic" ] || { echo "netlist.sh: $schematic not found" >&2; exit 1; }

# xschem can exit 1 without a netlist when HOME has no .xschem folder
mkdir -p "${HOME:?HOME is not set}/.xschem" "$out"

# netlist into a scratch folder and move the result in only when it is whole,
# because xschem leaves a partial netlist behind when it fails (-r keeps its
# stderr open for the reason)
work=$(mktemp -d "$out/.netlist.XXXXXX")
trap 'rm -rf "$work"' EXIT
status=0
xschem -n -s -q -x -r --rcfile "$rcfile" -o "$work" "$schematic" || status=$?
if [ "$status" -ne 0 ] || [ ! -s "$work/$cell.spice" ]; then
    echo "netlist.sh: xschem failed on $schematic (exit $status)" >&2
    exit 1
fi
if grep -n 'IS MISSING' "$work/$cell.spice" >&2; then
    echo "netlist.sh: symbols missing in $schematic" >&2
    exit 1
fi
mv "$work/$cell.spice" "$out/$cell.spice"
