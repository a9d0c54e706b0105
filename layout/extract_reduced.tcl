# Flat extraction of one drawn leaf for the whole-circuit runs, with
# capacitance to substrate and coupling and no wire resistance. Magic runs
# this in batch mode from the project root, with the leaf in CELL (make
# extract-reduced); layout/reduce_netlist.tcl then merges its fingers.

set cell $::env(CELL)
set work build/extracted_reduced/work
file mkdir $work

gds read build/layout/$cell.gds
load $cell -silent
select top cell
# one flat cell, as the sign-off's own extraction sees it
flatten ${cell}_flat
load ${cell}_flat -silent

# ext2spice reads the .ext files from the working folder
set root [pwd]
cd $work
extract all

ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
# Magic's merge writes M=n with the first finger's junction areas, so the
# fingers are merged after it with their areas summed
ext2spice merge none
ext2spice -o $cell.spice
cd $root

quit -noprompt
