* an instance of a subcircuit that no file defines
.include netlist_leaves.sp

.subckt lane inp inn out vdd vss
xbuf inp mid vdd vss inv
xlost mid out vdd vss level_shifter
.ends
