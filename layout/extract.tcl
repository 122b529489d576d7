# C-only extraction of the built qvco_core GDS (EXTBlock already added, so
# that Magic sees the poly resistors), flat, for layout/pex.py.
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/extract.tcl, with
# LAYOUT_OUT set to the folder that holds qvco_core.gds.
cd $::env(LAYOUT_OUT)
drc off
gds read qvco_core.gds
load qvco_core
# flattened first, so that each finger keeps its own junction area and
# perimeter (extracted in the hierarchy, Magic gives a net's whole diffusion
# to one device)
flatten qvco_flat
load qvco_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o qvco_core.ext.spice

puts "extracted qvco_core"
quit -noprompt
