#!/bin/bash
# Well-tie, device-class, template and HBT headroom decks on the cells, the arrays, the block and the BiNMOS case

set -uo pipefail
cd "$(dirname "$0")/.."
: "${PYTHON_EXE:?PYTHON_EXE is not set}"
supplies=decks/supplies/flank.tcl
template=decks/template.tcl
limits=decks/hbt_headroom.tcl
hbt=build/decks/hbt
hbt_supplies=tests/cases/hbt/supplies/binmos.tcl
arrays=build/decks/arrays
libraries=build/decks/libraries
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
cells=$(printf '%s\n' "$@" | sort -u)

# Build the arrays
rm -rf "$arrays" "$libraries" "$runs" "$hbt"
mkdir -p "$arrays" "$libraries" "$runs" "$hbt"
"$PYTHON_EXE" scripts/well_arrays.py "$arrays" "$tap" "$end" "${gds[@]}" \
    || fail "well_arrays.py could not build the arrays"
judged=("$arrays"/*.gds)
if [ -n "$only" ]; then
    [ -s "$arrays/$only.gds" ] || fail "no array $only among $(ls "$arrays" | tr '\n' ' ')"
    judged=("$arrays/$only.gds")
fi

# Place the arrays, and the arrays with every cell alone, in two library GDS
#   Each array is placed under its file's name and each cell under its own, so
#   that every marker names its target. The waiver rule reads the name
#   BUFBD_X2, which the builder must never rename.
placed=()
for path in "${judged[@]}"; do
    placed+=("--as=$(basename "$path" .gds)=$path:WELL_ARRAY")
done
"$PYTHON_EXE" scripts/library_run.py "$libraries/arrays.gds" --fixed=BUFBD_X2 "${placed[@]}" > /dev/null \
    || fail "library_run.py could not place the arrays"
alone=()
for cell in $cells; do
    alone+=("build/gds/$cell.gds")
done
"$PYTHON_EXE" scripts/library_run.py "$libraries/all.gds" --fixed=BUFBD_X2 "${placed[@]}" "${alone[@]}" > /dev/null \
    || fail "library_run.py could not place the arrays and cells"

# Draw the BiNMOS case, an npn13G2 output that the HBT headroom deck judges at its supplies
"$PYTHON_EXE" tests/cases/hbt/draw_cases.py "$hbt" binmos > /dev/null || fail "could not draw the BiNMOS case"

# List the runs: name, deck, GDS and top cell, then the targets that each judges
#   The well-tie deck judges every array, the device-class and template decks
#   also every cell alone, the LVS decks the routed block in runs of their own,
#   and the HBT headroom deck the BiNMOS case.
runs_list=("well_tie.arrays well_tie $libraries/arrays.gds FLANK_LIBRARY"
           "device_class.all device_class $libraries/all.gds FLANK_LIBRARY"
           "template.all template $libraries/all.gds FLANK_LIBRARY"
           "hbt_headroom.binmos hbt_headroom $hbt/binmos.gds BINMOS")
targets=()
for path in "${judged[@]}"; do
    name=$(basename "$path" .gds)
    targets+=("well_tie.$name well_tie.arrays $name" "device_class.$name device_class.all $name"
              "template.$name template.all $name")
done
for cell in $cells; do
    targets+=("device_class.$cell device_class.all $cell" "template.$cell template.all $cell")
done
targets+=("hbt_headroom.binmos hbt_headroom.binmos BINMOS")
if [ -z "$only" ]; then
    [ -s "$block" ] || fail "the routed block $block is missing; run make block first"
    runs_list+=("well_tie.6_final well_tie $block flank_block" "device_class.6_final device_class $block flank_block")
    targets+=("well_tie.6_final well_tie.6_final flank_block" "device_class.6_final device_class.6_final flank_block")
fi

# Run the harness once for each run, one process per core
#   The template deck is a DRC deck and takes the row template; the others are
#   LVS decks, and the HBT headroom deck takes its limit and the case's supplies.
echo "decks: judging ${#targets[@]} targets in ${#runs_list[@]} runs"
printf '%s\n' "${runs_list[@]}" | xargs -P "$(nproc)" -L 1 sh -c '
    name=$0
    case "$1" in
        template) set -- -template "'"$template"'" decks/template.drc "$2" "$3" "'"$supplies"'" ;;
        hbt_headroom) set -- -limits "'"$limits"'" decks/hbt_headroom.lvs "$2" "$3" "'"$hbt_supplies"'" ;;
        *) set -- "decks/$1.lvs" "$2" "$3" "'"$supplies"'" ;;
    esac
    tclsh decks/flank.tcl "$@" > "'"$runs"'/$name.out" 2>&1
    echo $? > "'"$runs"'/$name.status"'

# Report each target from the markers charged to it, and fail on any finding or unjudged run
#   A library run charges a marker to the placed cell or to GROUP/CELL, a run
#   on the block to the placed cell; every marker must fall to a target.
failed=0
for run in "${runs_list[@]}"; do
    read -r name deck path top <<< "$run"
    status=$(cat "$runs/$name.status" 2> /dev/null || echo "none")
    if [ "$status" != 0 ] && [ "$status" != 1 ]; then
        echo "decks: $name: cannot judge, exit status $status"
        sed 's/^/    /' "$runs/$name.out"
        failed=$((failed + 1))
        continue
    fi
    markers=$(grep -c '^flank: [a-z_]* in ' "$runs/$name.out")
    if { [ "$status" = 1 ] && [ "$markers" -eq 0 ]; } || { [ "$status" = 0 ] && [ "$markers" -gt 0 ]; }; then
        echo "decks: $name: exit status $status with $markers markers"
        failed=$((failed + 1))
    fi
done
[ "$failed" -eq 0 ] || fail "$failed of ${#runs_list[@]} runs could not be judged"
for target in "${targets[@]}"; do
    read -r label run placed <<< "$target"
    if [ "$run" = "${label}" ]; then
        found=$(grep '^flank: [a-z_]* in ' "$runs/$run.out")
    else
        found=$(awk -v placed="$placed" '$1 == "flank:" && $3 == "in" && $5 == "at" \
            && ($4 == placed || index($4, placed "/") == 1)' "$runs/$run.out")
    fi
    if [ -z "$found" ]; then
        echo "decks: $label: clean"
    else
        echo "decks: $label: $(printf '%s\n' "$found" | wc -l) markers"
        printf '%s\n' "$found" | sed 's/^/    /'
        failed=$((failed + 1))
    fi
done

# Require every marker of a library run to fall to one of its targets
for run in "${runs_list[@]}"; do
    read -r name deck path top <<< "$run"
    [ "$top" = FLANK_LIBRARY ] || continue
    known=$(for target in "${targets[@]}"; do
        read -r label target_run placed <<< "$target"
        [ "$target_run" = "$name" ] && echo "$placed"
    done)
    stray=$(grep '^flank: [a-z_]* in ' "$runs/$name.out" | awk '{print $4}' | cut -d/ -f1 | sort -u \
        | grep -vxF -f <(printf '%s\n' "$known") | tr '\n' ' ')
    if [ -n "$stray" ]; then
        echo "decks: $name: markers charged to no target: $stray"
        failed=$((failed + 1))
    fi
done
echo "decks: ${#targets[@]} targets in $(( $(date +%s) - start )) s"
[ "$failed" -eq 0 ] || fail "$failed of ${#targets[@]} targets not clean"
echo "decks: PASS"
