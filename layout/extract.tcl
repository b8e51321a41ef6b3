crashbackups stop
drc off
set cell $env(CELL)

gds read $cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# wiring capacitance only, as signoff's own extraction takes it
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top off
ext2spice cthresh 0
ext2spice -o ${cell}_flat.spice
quit -noprompt
