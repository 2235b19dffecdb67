# Capacitance extraction of a split layout
gds read $env(QUELT_GDS)
load $env(QUELT_CELL)
select top cell
extract all
ext2spice cthresh 0
ext2spice -o $env(QUELT_CELL).spice
quit -noprompt
