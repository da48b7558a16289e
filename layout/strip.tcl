# watcds strip: four column slices over the end cell, for the 4-column benches

load strip
source layout/slice.tcl
draw_array 4

select top cell
file mkdir build/layout
gds write build/layout/strip.gds
quit -noprompt
