#!/bin/bash
# Row cell array against the kit's DRC

set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${PYTHON_EXE:?PYTHON_EXE is not set}"
run_drc="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
decks="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
out=build/arrays
cores=$(nproc)

fail() {
    echo "row_array_drc: FAIL: $*" >&2
    exit 1
}

[ $# -ge 3 ] || fail "usage: row_array_drc.sh TAP FILL CELL..."
tap=$1
fill=$2
shift 2

# Gather the built GDS of every row cell
gds=()
for cell in "$@"; do
    [ -s "build/gds/$cell.gds" ] || fail "build/gds/$cell.gds is missing; run make first"
    gds+=("build/gds/$cell.gds")
done

# Lay the cells between TAP cells in five rows, mirrored across both rails
rm -rf "$out"
mkdir -p "$out"
echo "row_array_drc: building the array of $*"
"$PYTHON_EXE" tests/row_array.py "$out/array.gds" "$tap" "$fill" "${gds[@]}" \
    || fail "row_array.py could not build the array"

# Run the kit's DRC, main and extra rules, on the array
#   With --mp=1 run_drc.py runs every table of its main deck in one KLayout
#   run and the extra rules in a second, where more parts would each start
#   KLayout again. run_drc.py exits non-zero on violations too, so its report
#   decides.
echo "row_array_drc: kit DRC of ROW_ARRAY"
status=0
"$PYTHON_EXE" "$run_drc" --path="$out/array.gds" --topcell=ROW_ARRAY \
    --run_dir="$out/drc" --no_density --mp=1 --density_thr=1 > "$out/drc.out" 2>&1 || status=$?

# Check that both runs went to their end
#   A run that fails stops run_drc.py with a traceback before it merges the
#   reports, and a run that stops early leaves its log without its last line.
grep -q "Traceback" "$out/drc.out" && fail "run_drc.py stopped with an error (see $out/drc.out)"
for table in main sg13g2_maximal; do
    log="$out/drc/array_ROW_ARRAY_$table.log"
    [ -s "$log" ] || fail "run_drc.py wrote no log of the $table run"
    tail -n 1 "$log" | grep -q "completed in" || fail "the $table run did not go to its end (see $log)"
done
echo "row_array_drc: the main and the extra rules ran to their end"

# Count the markers in the one report, in all and in each row's band
reports=("$out"/drc/*_full.lyrdb)
[ "${#reports[@]}" -eq 1 ] && [ -s "${reports[0]}" ] \
    || fail "no single report in $out/drc (run_drc.py exit status $status, see $out/drc.out)"
counts=$("$PYTHON_EXE" - "${reports[0]}" "$out/array.txt" <<'PY'
import sys
import klayout.rdb as rdb
import klayout.db as db
database = rdb.ReportDatabase("")
database.load(sys.argv[1])
bands = []
for line in open(sys.argv[2]):
    if not line.startswith("#"):
        row, low, high = line.split()
        bands.append((row, float(low), float(high), 0))
for item in database.each_item():
    box = db.DBox()
    for value in item.each_value():
        if value.is_box():
            box += value.box()
        elif value.is_polygon():
            box += value.polygon().bbox()
        elif value.is_edge():
            box += value.edge().bbox()
        elif value.is_edge_pair():
            box += value.edge_pair().bbox()
    y = box.center().y if not box.empty() else None
    bands = [(row, low, high, count + (y is not None and low <= y <= high)) for row, low, high, count in bands]
print(database.num_items())
for row, low, high, count in bands:
    print(f"row {row} (y = {low:.3f} to {high:.3f} um): {count} markers")
PY
) || fail "cannot read ${reports[0]} or $out/array.txt"
markers=$(head -n 1 <<< "$counts")
[[ "$markers" =~ ^[0-9]+$ ]] || fail "unreadable marker count: $markers"
tail -n +2 <<< "$counts" | sed 's/^/row_array_drc: ROW_ARRAY /'
echo "row_array_drc: ROW_ARRAY: $markers kit DRC markers"
[ "$markers" -eq 0 ] || fail "ROW_ARRAY has $markers kit DRC markers ($(grep -o "Violated rules are : .*" "$out/drc.out"))"
[ "$status" -eq 0 ] || fail "run_drc.py exited with status $status and wrote no marker (see $out/drc.out)"
echo "row_array_drc: PASS"
