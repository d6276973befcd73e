#!/bin/bash
# Well-tie, device-class and template decks on the cells, the abutment arrays and the routed block

set -uo pipefail
cd "$(dirname "$0")/.."
: "${PYTHON_EXE:?PYTHON_EXE is not set}"
supplies=decks/supplies/flank.tcl
template=decks/template.tcl
arrays=build/decks/arrays
runs=build/decks/runs
block=build/block/results/ihp-sg13g2/flank_block/base/6_final.gds
start=$(date +%s)

fail() {
    echo "decks: FAIL: $*" >&2
    exit 1
}

# Read the options: -only ARRAY judges one array and the cells alone, and leaves out the block
only=""
if [ "${1:-}" = "-only" ]; then
    [ $# -ge 2 ] || fail "usage: decks.sh [-only ARRAY] TAP END CELL..."
    only=$2
    shift 2
fi
[ $# -ge 3 ] || fail "usage: decks.sh [-only ARRAY] TAP END CELL..."
tap=$1
end=$2
shift 2

# Gather the built GDS of every row cell
gds=()
for cell in "$@"; do
    [ -s "build/gds/$cell.gds" ] || fail "build/gds/$cell.gds is missing; run make first"
    gds+=("build/gds/$cell.gds")
done

# Build the arrays
rm -rf "$arrays" "$runs"
mkdir -p "$arrays" "$runs"
"$PYTHON_EXE" scripts/well_arrays.py "$arrays" "$tap" "$end" "${gds[@]}" \
    || fail "well_arrays.py could not build the arrays"

# List the targets: deck, GDS and top cell
#   All three decks judge every array, the device-class and template decks also
#   judge every cell alone, and the LVS decks judge the routed block. -only
#   ARRAY runs all three decks on one array and two on each cell alone.
targets=()
arrays_judged=("$arrays"/*.gds)
if [ -n "$only" ]; then
    [ -s "$arrays/$only.gds" ] || fail "no array $only among $(ls "$arrays" | tr '\n' ' ')"
    arrays_judged=("$arrays/$only.gds")
fi
for path in "${arrays_judged[@]}"; do
    targets+=("well_tie $path WELL_ARRAY" "device_class $path WELL_ARRAY" "template $path WELL_ARRAY")
done
if [ -z "$only" ]; then
    [ -s "$block" ] || fail "the routed block $block is missing; run make block first"
    targets+=("well_tie $block flank_block" "device_class $block flank_block")
fi
for cell in $(printf '%s\n' "$@" | sort -u); do
    targets+=("device_class build/gds/$cell.gds $cell" "template build/gds/$cell.gds $cell")
done

# Run the harness on every target, one process per core
#   The template deck is a DRC deck and takes the row template; the others are LVS decks.
echo "decks: running the well-tie, device-class and template decks on ${#targets[@]} targets"
printf '%s\n' "${targets[@]}" | xargs -P "$(nproc)" -L 1 sh -c '
    name=$0.$(basename "$1" .gds)
    if [ "$0" = template ]; then
        set -- -template "'"$template"'" decks/template.drc "$1" "$2"
    else
        set -- "decks/$0.lvs" "$1" "$2"
    fi
    tclsh decks/flank.tcl "$@" "'"$supplies"'" > "'"$runs"'/$name.out" 2>&1
    echo $? > "'"$runs"'/$name.status"'

# Report each target and fail on any finding or unjudged run
failed=0
for target in "${targets[@]}"; do
    read -r deck path top <<< "$target"
    name=$deck.$(basename "$path" .gds)
    status=$(cat "$runs/$name.status" 2> /dev/null || echo "none")
    if [ "$status" = "0" ]; then
        echo "decks: $name: clean"
    else
        echo "decks: $name: exit status $status"
        sed 's/^/    /' "$runs/$name.out"
        failed=$((failed + 1))
    fi
done
echo "decks: ${#targets[@]} targets in $(( $(date +%s) - start )) s"
[ "$failed" -eq 0 ] || fail "$failed of ${#targets[@]} targets not clean"
echo "decks: PASS"
