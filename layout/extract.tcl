# Capacitance-only extraction of the drawn slice, for layout/reduce_extracted.py
crashbackups stop
drc off
cd build/layout/extract
# The layout is read from Magic's own database: a label on bare diffusion (tail_switch) does
# not come back from the GDS.
addpath ../cells
load ../slice
# Extracted flat. Across the boundary of the load resistor cell, the hierarchical extraction
# took 0.3 fF off pre_n and nothing off pre_p, which are drawn alike.
cellname rename slice slice_drawn
flatten slice
load slice
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o slice_magic.spice
quit -noprompt
