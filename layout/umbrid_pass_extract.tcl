# run from build/layout, after layout/umbrid_pass.tcl has written umbrid_pass.gds

drc off
crashbackups stop
gds read umbrid_pass.gds
load umbrid_pass
flatten umbrid_pass_flat
load umbrid_pass_flat

# capacitance only, every coupling kept; parallel units are merged afterwards
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o umbrid_pass_flat.spice
quit -noprompt
