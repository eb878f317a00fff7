# flat extraction of build/layout/vco_tune.gds for make lvs-wells, run from the project root
file mkdir build/layout/extract
cd build/layout/extract
gds read ../vco_tune.gds
load vco_tune
select top cell
flatten vco_tune_flat
load vco_tune_flat
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o flat.spice
quit -noprompt
