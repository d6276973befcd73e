#!/bin/bash
# Well-tie deck on the abutment arrays and the routed block

set -uo pipefail
cd "$(dirname "$0")/.."
: "${PYTHON_EXE:?PYTHON_EXE is not set}"
supplies=decks/supplies/flank.tcl
arrays=build/decks/arrays
runs=build/decks/runs
block=build/block/results/ihp-sg13g2/flank_block/base/6_final.gds
start=$(date +%s)

fail() {
    echo "decks: FAIL: $*" >&2
    exit 1
}

# Read the options: -only ARRAY judges one array and leaves out the block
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
names=$(awk '$1 == "supply" { print $2 }' "$supplies" | paste -sd, -)
[ -n "$names" ] || fail "$supplies names no supply"

# Build the arrays
rm -rf "$arrays" "$runs"
mkdir -p "$arrays" "$runs"
"$PYTHON_EXE" scripts/well_arrays.py "$arrays" "$names" "$tap" "$end" "${gds[@]}" \
    || fail "well_arrays.py could not build the arrays"

# List the targets: GDS and top cell
targets=()
if [ -n "$only" ]; then
    [ -s "$arrays/$only.gds" ] || fail "no array $only among $(ls "$arrays" | tr '\n' ' ')"
    targets+=("$arrays/$only.gds WELL_ARRAY")
else
    for path in "$arrays"/*.gds; do
        targets+=("$path WELL_ARRAY")
    done
    [ -s "$block" ] || fail "the routed block $block is missing; run make block first"
    targets+=("$block flank_block")
fi

# Run the harness on every target, one process per core
echo "decks: running the well-tie deck on ${#targets[@]} targets"
printf '%s\n' "${targets[@]}" | xargs -P "$(nproc)" -L 1 sh -c '
    name=$(basename "$0" .gds)
    tclsh decks/flank.tcl decks/well_tie.lvs "$0" "$1" "'"$supplies"'" > "'"$runs"'/$name.out" 2>&1
    echo $? > "'"$runs"'/$name.status"'

# Report each target and fail on any finding or unjudged run
failed=0
for target in "${targets[@]}"; do
    path=${target% *}
    name=$(basename "$path" .gds)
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
