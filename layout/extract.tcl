# Parallel fingers of equal size are merged into one device with M, which
# simulates the same and evaluates the model once per group.
crashbackups stop
drc off
gds read build/gds/fossa_ota.gds
load fossa_ota
select top cell
expand

# EXTRACT
cd build/extracted
extract do local
extract no resistance
extract all

# NETLIST
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o fossa_ota.raw.spice
quit -noprompt
