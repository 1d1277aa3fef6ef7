#!/bin/bash
# Netlist xschem cells

set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 OUTDIR CELL..." >&2
    exit 2
fi
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
cells_dir=$PWD/cells
if [ ! -f "$rcfile" ]; then
    echo "error: xschemrc not found at $rcfile" >&2
    exit 1
fi

# Create the user folder first, because without it xschem can exit 1 with no netlist
mkdir -p "$HOME/.xschem" "$1/plain"
shown_dir=$1
out_dir=$(cd "$1" && pwd)
shift
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Run one netlist pass: netlist_one SCH DIR NAME [TCL]
# All Tcl goes in one --tcl option, because xschem keeps only the last one given.
netlist_one() {
    local status=0
    rm -f "$2/$3"
    xschem -n -s -q -x --rcfile "$rcfile" --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$cells_dir; ${4:-}" \
        -o "$2" -N "$3" "$1" >"$log" 2>&1 || status=$?
    if [ "$status" -ne 0 ] || [ ! -s "$2/$3" ]; then
        cat "$log" >&2
        echo "error: xschem exited with status $status on $1, or left $2/$3 missing or empty" >&2
        return 1
    fi
}

for cell in "$@"; do
    sch=$cells_dir/$cell.sch
    if [ ! -f "$sch" ]; then
        echo "error: no schematic $sch" >&2
        exit 1
    fi

    # write the sign-off form with its top .subckt commented out, then the plain form with a real one
    netlist_one "$sch" "$out_dir" "$cell.spice"
    netlist_one "$sch" "$out_dir/plain" "$cell.spice" 'set top_is_subckt 1'
    if ! grep -qi "^\.subckt $cell\( \|$\)" "$out_dir/plain/$cell.spice"; then
        echo "error: $out_dir/plain/$cell.spice has no .subckt $cell line" >&2
        exit 1
    fi
    echo "netlisted $cell: $shown_dir/$cell.spice $shown_dir/plain/$cell.spice"
done
