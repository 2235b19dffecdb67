# Plain Magic extraction of a built cell
set cell $env(QUELT_CELL)
gds read $env(QUELT_GDS)
load $cell
select top cell
extract all
ext2spice lvs
ext2spice -o $cell.spice
quit -noprompt
