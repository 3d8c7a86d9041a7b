* a behavioural source two levels below the top
.include netlist_leaves.sp

.subckt gain inp inn outp outn vdd vss
xpair inp inn outp outn tail vdd vss pair
Bgain tail vss i=20u*v(vdd)
.ends

.subckt mid inp inn outp outn vdd vss
xleaf inp inn outp outn vdd vss gain
.ends

.subckt lane inp inn outp outn vdd vss
xmid inp inn outp outn vdd vss mid
.ends
