# flat, as signoff reads the layout, and finger by finger; layout/merge.py merges
drc off
gds read gumra_array.gds
load gumra_array
select top cell
flatten gumra_flat
load gumra_flat
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o gumra_flat.spice
quit -noprompt
