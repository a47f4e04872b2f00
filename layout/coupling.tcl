gds read build/layout/kb_core_magic.gds
load kb_core
file mkdir build/layout/ext
cd build/layout/ext
extract do local
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o kb_core.spice
quit -noprompt
