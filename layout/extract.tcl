set root [file dirname [file dirname [file normalize [info script]]]]
cd $root/build/layout
file delete -force cp.ext cp_magic.spice

# READ BACK THE DRAWN GDS
# Ports come back as plain labels; port makeall numbers them in the order they were drawn,
# which is the schematic's.
gds read cp.gds
load cp
select top cell
port makeall

# CAPACITANCE ONLY
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice format ngspice
ext2spice -o cp_magic.spice
quit -noprompt
