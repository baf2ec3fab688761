# Run in Magic from the project's root with CELL and OUT set:
#   CELL=dunrail_pass OUT=build/merged/dunrail_pass.spice magic -dnull -noconsole -rcfile ... scripts/extract_merged.tcl
# Magic's capacitance-only extraction of one drawn cell, flat, with parallel devices of equal size merged
# into one instance with M. The benches of the whole regulator simulate MP's 370 fingers as one device.

set root [pwd]
set cell $env(CELL)
set out [file normalize $env(OUT)]
set work [file join [file dirname $out] $cell]
file mkdir $work
cd $work

drc off
gds read [file join $root build layout $cell.gds]
load $cell
select top cell
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice merge conservative
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $out
puts "$cell: [file size $out] bytes"
quit -noprompt
