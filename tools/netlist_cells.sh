#!/bin/bash
# Netlist xschem cells

set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 OUTDIR CELL..." >&2
    exit 2
fi

out_dir=$1
shift
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc
cells_dir=$PWD/cells

if [ ! -f "$rcfile" ]; then
    echo "error: xschemrc not found at $rcfile" >&2
    exit 1
fi

# Create the user folder first, because without it xschem can exit 1 with no netlist
mkdir -p "$HOME/.xschem"

mkdir -p "$out_dir/plain"
shown_dir=$out_dir
out_dir=$(cd "$out_dir" && pwd)
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Run one netlist pass: netlist_one SCH DIR NAME [TCL]
netlist_one() {
    local sch=$1 dir=$2 name=$3 extra=${4:-}
    local status=0
    rm -f "$dir/$name"

    # Pass all Tcl in one --tcl option, because xschem keeps only the last one given
    xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$cells_dir; $extra" \
        -o "$dir" -N "$name" "$sch" >"$log" 2>&1 || status=$?
    if [ "$status" -ne 0 ]; then
        cat "$log" >&2
        echo "error: xschem exited with status $status on $sch" >&2
        return 1
    fi
    if [ ! -s "$dir/$name" ]; then
        cat "$log" >&2
        echo "error: $dir/$name is missing or empty" >&2
        return 1
    fi
}

for cell in "$@"; do
    sch=$cells_dir/$cell.sch
    if [ ! -f "$sch" ]; then
        echo "error: no schematic $sch" >&2
        exit 1
    fi

    # Write the sign-off form, top .subckt commented out
    netlist_one "$sch" "$out_dir" "$cell.spice"

    # Write the plain form with a real .subckt
    netlist_one "$sch" "$out_dir/plain" "$cell.spice" 'set top_is_subckt 1'
    if ! grep -qi "^\.subckt $cell\( \|$\)" "$out_dir/plain/$cell.spice"; then
        echo "error: $out_dir/plain/$cell.spice has no .subckt $cell line" >&2
        exit 1
    fi

    echo "netlisted $cell: $shown_dir/$cell.spice $shown_dir/plain/$cell.spice"
done
