#!/bin/sh
set -e
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
test -f "$root/layout/$cell.tcl" || { echo "no layout script layout/$cell.tcl"; exit 1; }
test -n "$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
mkdir -p "$root/build/layout/$cell"
cd "$root/build/layout/$cell"
rm -f ./*.mag ./*.gds

# magic writes the cell and its generated devices into the current folder
magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" > magic.log 2>&1 <<TCL
source $root/layout/$cell.tcl
writeall force
gds write $cell.gds
quit -noprompt
TCL
test -s "$cell.gds" || { echo "layout/$cell.tcl wrote no GDS, see build/layout/$cell/magic.log"; exit 1; }
cp "$cell.gds" "$root/build/layout/$cell.gds"
