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
#   run_drc.py exits non-zero on violations too, so its report decides. It
#   gives every table process as many threads as --density_thr, by default
#   the machine's core count, so one thread each keeps the processes to the
#   cores.
echo "row_array_drc: kit DRC of ROW_ARRAY"
status=0
"$PYTHON_EXE" "$run_drc" --path="$out/array.gds" --topcell=ROW_ARRAY \
    --run_dir="$out/drc" --no_density --mp="$cores" --density_thr=1 > "$out/drc.out" 2>&1 || status=$?

# Check that every table of the kit's deck ran to its end
#   run_drc.py logs a table whose KLayout run failed, or whose report it cannot
#   parse, and merges the reports of the others, so such a table shows only in
#   the logs.
grep -q "generated an exception" "$out/drc.out" && fail "a table of run_drc.py failed (see $out/drc.out)"
grep -q "Error parsing" "$out/drc.out" && fail "run_drc.py could not read a table's report (see $out/drc.out)"
tables=(sg13g2_maximal)
for deck in "$decks"/{feol,beol,forbidden,geometry,pin}/*.drc; do
    name=$(basename "$deck" .drc)
    name=${name#*_}
    tables+=("${name#*_}")
done
for table in "${tables[@]}"; do
    log="$out/drc/array_ROW_ARRAY_$table.log"
    [ -s "$log" ] || fail "run_drc.py wrote no log of table $table"
    tail -n 1 "$log" | grep -q "completed in" || fail "table $table did not run to its end (see $log)"
done
echo "row_array_drc: ${#tables[@]} tables ran to their end"

# Count the markers in the one report
reports=("$out"/drc/*_full.lyrdb)
[ "${#reports[@]}" -eq 1 ] && [ -s "${reports[0]}" ] \
    || fail "no single report in $out/drc (run_drc.py exit status $status, see $out/drc.out)"
markers=$("$PYTHON_EXE" - "${reports[0]}" <<'PY'
import sys
import klayout.rdb as rdb
database = rdb.ReportDatabase("")
database.load(sys.argv[1])
print(database.num_items())
PY
) || fail "cannot read ${reports[0]}"
[[ "$markers" =~ ^[0-9]+$ ]] || fail "unreadable marker count: $markers"
echo "row_array_drc: ROW_ARRAY: $markers kit DRC markers"
[ "$markers" -eq 0 ] || fail "ROW_ARRAY has $markers kit DRC markers ($(grep -o "Violated rules are : .*" "$out/drc.out"))"
[ "$status" -eq 0 ] || fail "run_drc.py exited with status $status and wrote no marker (see $out/drc.out)"
echo "row_array_drc: PASS"
