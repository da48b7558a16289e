# watcds array: sixteen column slices over one end cell, with its LEF abstract

load array
source layout/slice.tcl
draw_array 16

select top cell
file mkdir build/layout
gds write build/layout/array.gds

# A chip wire on TopMetal2 over a plate would couple into one hold node, so the abstract
# blocks TopMetal2 over every plate. The blockage goes in after the GDS is written.
blocks_over_plates 16
lef write build/layout/array.lef
quit -noprompt
