* one of each element that the lane must not contain
.include netlist_leaves.sp

.subckt lane inp inn outp outn vdd vss
xbuf inp outp vdd vss inv
vbias bias vss 0.35
ibias vdd tail 20u
eamp outp outn
+ inp inn 2
sw1 outp outn ctl vss switch
t1 outp vss outn vss z0=50 td=10p
nslow outn inn vss vss nmos_slvt l=20n nfin=2
rload vdd outn r='1k + 10*v(inp)'
.ends
