# Fine array from its GDS: devices and wiring capacitance, no resistance. From the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl

crashbackups stop
drc off
file mkdir build/extracted/magic
cd build/extracted/magic

gds read ../../layout/fine_array.gds
load fine_array

# Ports are made before flattening, or the device cells' labels become ports too
select top cell
port makeall

# Flat, as signoff extracts it. The hierarchical extraction finds 2% less wiring
# capacitance (1294 against 1318 fF).
flatten fine_array_flat
load fine_array_flat
cellname delete fine_array
cellname rename fine_array_flat fine_array
select top cell

extract do local
extract no resistance
extract all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ../fine_array_magic.spice

quit -noprompt
