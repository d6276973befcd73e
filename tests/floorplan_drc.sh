#!/bin/bash
# BUFBD_X2 floorplan against the kit's DRC

set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${PYTHON_EXE:?PYTHON_EXE is not set}"
magicrc="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
run_drc="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
out=build/cases
cores=$(nproc)

fail() {
    echo "floorplan_drc: FAIL: $*" >&2
    exit 1
}

# Write the floorplan's GDS from the committed .mag with the cells' build script
rm -rf "$out"
mkdir -p "$out"
echo "floorplan_drc: writing the floorplan's GDS"
FLANK_CELL=BUFBD_FLOORPLAN FLANK_SOURCE=tests/cases FLANK_OUT="$out" \
    magic -dnull -noconsole -rcfile "$magicrc" scripts/build.tcl > "$out/magic.out" 2>&1 \
    || fail "build.tcl could not write the floorplan's GDS ($(grep build.tcl: "$out/magic.out" | tail -n 1))"
for cell in INV_X1 TAP; do
    [ -s "build/gds/$cell.gds" ] || fail "build/gds/$cell.gds is missing; run make first"
done

# Lay the floorplan beside itself, INV_X1 and TAP, mirrored across both rails
echo "floorplan_drc: building the abutment array"
"$PYTHON_EXE" tests/floorplan_array.py "$out/array.gds" \
    "$out/gds/BUFBD_FLOORPLAN.gds" build/gds/INV_X1.gds build/gds/TAP.gds \
    || fail "floorplan_array.py could not build the array"

# Run the kit's DRC, main and extra rules, on the floorplan and on the array
count_markers() {
    local reports=("$1"/*_full.lyrdb)
    [ "${#reports[@]}" -eq 1 ] && [ -s "${reports[0]}" ] || fail "no single report in $1"
    "$PYTHON_EXE" - "${reports[0]}" <<'PY'
import sys
import klayout.rdb as rdb
database = rdb.ReportDatabase("")
database.load(sys.argv[1])
print(database.num_items())
PY
}
for target in BUFBD_FLOORPLAN:gds/BUFBD_FLOORPLAN FLOORPLAN_ARRAY:array; do
    top=${target%%:*}
    file=${target##*:}
    echo "floorplan_drc: kit DRC of $top"
    "$PYTHON_EXE" "$run_drc" --path="$out/$file.gds" --topcell="$top" \
        --run_dir="$out/drc_$top" --no_density --mp="$cores" > "$out/drc_$top.out" 2>&1 \
        || fail "run_drc.py failed on $top (see $out/drc_$top.out)"
    markers=$(count_markers "$out/drc_$top") || exit 1
    [[ "$markers" =~ ^[0-9]+$ ]] || fail "unreadable marker count for $top: $markers"
    echo "floorplan_drc: $top: $markers kit DRC markers"
    [ "$markers" -eq 0 ] || fail "$top has $markers kit DRC markers"
done

echo "floorplan_drc: PASS"
