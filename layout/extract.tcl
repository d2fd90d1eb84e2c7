# FLAT EXTRACTION
# Capacitance only, every coupling kept. The block is flattened so that its device generators'
# fingers come out as one netlist, which layout/merge_fingers.py then merges.
set block $::env(BLOCK)
gds read $block.gds
load $block
flatten ${block}_flat
load ${block}_flat
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o ${block}_flat.spice
quit -noprompt
