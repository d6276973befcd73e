#!/bin/bash
# Row cell array against the kit's DRC

set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${PYTHON_EXE:?PYTHON_EXE is not set}"
run_drc="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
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

# Lay the cells between TAP cells in three rows, mirrored across both rails
rm -rf "$out"
mkdir -p "$out"
echo "row_array_drc: building the array of $*"
"$PYTHON_EXE" tests/row_array.py "$out/array.gds" "$tap" "$fill" "${gds[@]}" \
    || fail "row_array.py could not build the array"

# Run the kit's DRC, main and extra rules, on the array
echo "row_array_drc: kit DRC of ROW_ARRAY"
#   run_drc.py exits non-zero on violations too, so its report decides.
status=0
"$PYTHON_EXE" "$run_drc" --path="$out/array.gds" --topcell=ROW_ARRAY \
    --run_dir="$out/drc" --no_density --mp="$cores" > "$out/drc.out" 2>&1 || status=$?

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
