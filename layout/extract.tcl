# Resonator extraction

# Read the built layout
# Every kit device is flattened into the cell on reading, because a hierarchical extraction
# misses about 1.3 pF on each virtual ground.
drc off
crashbackups stop
gds flatglob sky130_fd_pr__*
gds read build/resonator.gds
load resonator
select top cell
expand

# Extract capacitance, flat
cd build/extract
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o resonator.spice
puts "extraction finished"
quit -noprompt
