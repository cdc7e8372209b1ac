# the same block with each cell's quarters together, in raster order
set name dac16_linear
set place linear
source [file join [file dirname [info script]] dac16.tcl]
