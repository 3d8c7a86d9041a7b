* an XSPICE gate inside the lane
.include netlist_leaves.sp

.subckt lane inp inn out vdd vss
xbuf inp mid vdd vss inv
agate [mid] [out] buffer
.model buffer d_buffer
.ends
