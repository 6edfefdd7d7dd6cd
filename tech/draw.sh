#!/bin/sh
# draw.sh CELL OUT_DIR: runs the cell's layout script in Magic and leaves
# OUT_DIR/CELL.gds and OUT_DIR/CELL.lef.
set -e
cell=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
rc="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
cd "$out"
magic -dnull -noconsole -rcfile "$rc" <<EOT >"$out/$cell.draw.log" 2>&1
set out_dir {$out}
source {$root/cells/$cell/$cell.tcl}
EOT
test -s "$out/$cell.gds" || { echo "draw.sh: $cell: no GDS written, see $out/$cell.draw.log" >&2; exit 1; }
