# Capacitance extraction of the drawn core, flattened first so that couplings between the blocks
# are found as in sign-off; nets inside a block keep their labels as instance.net
# Run from build/extraction: magic -dnull -noconsole -rcfile .../sky130A.magicrc ../../layout/extract_core.tcl

crashbackups stop
drc off
gds read ../layout/betal_core.gds
load betal_core
select top cell
flatten betal_core_flat
load betal_core_flat
select top cell
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o betal_core.magic.spice
quit -noprompt
