# Magic extraction of one cell for the truth-table test
set gds $::env(REAXT_GDS)
set cell $::env(REAXT_CELL)
set out $::env(REAXT_OUT)

# read the layout
gds readonly true
gds read $gds
load $cell
select top cell

# extract devices and wiring capacitance
extract path [file dirname $out]
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p [file dirname $out] -o $out
quit -noprompt
